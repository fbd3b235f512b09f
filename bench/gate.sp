medhold_gate characterisation
.include cells/medhold_gate.spice

vdd vdd 0 {vdd}
vss vss 0 0

* medhold_bias sinks this current from the gate's own diode
ibias ibg vss 2u

* shaper output through its output resistance
vsrc src vss 0.5 ac 1
rsrc src vin 1k
vfb vfb vss 0.5

* track select from a buffer cell at the supply
vtrk drive vss {vdd}
rtrk drive trk 100

vx x vss {vdd-0.5} ac 0

xgate vdd vss vin vfb trk x ibg medhold_gate

.control
set num_threads=1
setplot const
let level = vector(8)*0.1+0.5
let gm = vector(8)*0
let ibal = vector(8)*0
let idd = vector(8)*0
let vsup = 0
let cx = 0
let gout = 0
let ireset = 0
let k = 0

* balance current and small-signal gm at each level, x held near its resting value
while k < 8
  destroy all
  let lv = const.level[const.k]
  alter vsrc dc = $&lv
  alter vfb dc = $&lv
  op
  let const.vsup = v(vdd)
  let const.ibal[const.k] = -i(vx)
  let const.idd[const.k] = -i(vdd)
  ac lin 1 1k 1k
  let const.gm[const.k] = real(-i(vx)/(v(vin)-v(vfb)))
  let const.k = const.k + 1
end

* capacitance and conductance that the gate adds to x
destroy all
alter vsrc dc = 0.8
alter vfb dc = 0.8
alter vsrc acmag = 0
alter vx acmag = 1
ac lin 1 1e6 1e6
let const.cx = -imag(i(vx))/(2*pi*frequency)
ac lin 1 1k 1k
let const.gout = -real(i(vx))
alter vx acmag = 0

* sink capability with x at its lowest, vsel 0.3 V above vfb
setplot const
let sink = vector(3)*0
let k = 0
alter vx dc = 0.35
while k < 3
  destroy all
  let fb = 0.5+0.2*const.k
  let sel = fb+0.3
  alter vfb dc = $&fb
  alter vsrc dc = $&sel
  op
  let const.sink[const.k] = -i(vx)
  let const.k = const.k + 1
end

* start of the settling after a reset of the hold node
destroy all
alter vfb dc = 0
alter vsrc dc = 0.5
op
let const.ireset = -i(vx)

* source capability near the supply, vsel 0.3 V below vfb, then vsel at vss
setplot const
let source = vector(6)*0
let xs = vsup-0.3
alter vx dc = $&xs
let k = 0
while k < 6
  destroy all
  if const.k < 3
    let fb = 0.8+0.2*const.k
    let sel = fb-0.3
  else
    alter vtrk dc = 0
    let fb = 0.5+0.35*(const.k-3)
    let sel = 0.5
  end
  alter vfb dc = $&fb
  alter vsrc dc = $&sel
  op
  let const.source[const.k] = i(vx)
  let const.k = const.k + 1
end

* figures
setplot const
let j = 0
foreach mv 500 600 700 800 900 1000 1100 1200
  let g = gm[j]*1e6
  let ib = ibal[j]*1e9
  echo "gm_us_$mv = $&g"
  echo "i0_na_$mv = $&ib"
  let j = j + 1
end
let gmin = vecmin(gm)*1e6
let gmax = vecmax(gm)*1e6
let ratio = gmax/gmin
echo "gm_min_us = $&gmin"
echo "gm_max_us = $&gmax"
echo "gm_ratio = $&ratio"
let worst = 0
let j = 0
while j < 8
  if abs(ibal[j]) > abs(worst)
    let worst = ibal[j]
  end
  let j = j + 1
end
let worst = worst*1e9
echo "i0_worst_na = $&worst"
let imax = vecmin(sink)*1e6
echo "imax_ua = $&imax"
let ireset = ireset*1e6
echo "ireset_ua = $&ireset"
let isrc = vecmin(source)*1e6
echo "isrc_ua = $&isrc"
let iddb = idd[0]*1e6
echo "idd_ua = $&iddb"
let cxf = cx*1e15
echo "cx_ff = $&cxf"
let goutn = gout*1e9
echo "gout_ns = $&goutn"
.endc
.end
