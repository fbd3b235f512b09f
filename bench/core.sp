medhold_core gate transconductance at three input levels, x on the core's own mirror
.include cells/medhold_core.spice
.include cells/medhold_gate.spice
.include cells/medhold_mirror.spice

vdd vdd 0 {vdd}
vss vss 0 0

* bias currents as medhold_bias would deliver them
ibg ibg vss 2u
ibk vdd ibk 20n

* shaper output through its output resistance
vsrc src vss 0.5 ac 1
rsrc src vin 1k

* tracking, keep-alive on, reset off, each from a buffer at the supply
vtrk trkd vss {vdd}
rtrk trkd trk 100
vka kad vss {vdd}
rka kad ka 100
vrst rstd vss 0
rrst rstd rsth 100

* hold follows vin through vfb at dc, so the mirror rests at its keep-alive current and
* sets the voltage of x; above a millihertz vfb is grounded and the current that the gate
* pulls from x flows from vmeas instead of the mirror
lfb hold vfb 1g
cfb vfb vss 1
cx x meas 1
vmeas meas vss 0

xcore vdd vss vin vfb trk ka rsth hold x ibg ibk medhold_core

.control
set num_threads=1
let gm = vector(3)
let k = 0
foreach level 0.5 0.85 1.2
  alter vsrc dc = $level
  op
  ac lin 1 1k 1k
  let gm[k] = real(-i(vmeas)/v(vin))
  let gmu = gm[k]*1e6
  let mv = $level*1000
  echo "gm_us_$&mv = $&gmu"
  let k = k + 1
end
let gmin = vecmin(gm)
let gmax = vecmax(gm)
if gmin > 0
  let gm_ratio = gmax/gmin
  echo "gm_ratio = $&gm_ratio"
else
  echo "core: no transconductance at some level"
end
.endc
.end
