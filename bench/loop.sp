medhold hold-loop gain at rest, broken at vfb

.include cells/medhold_gate.spice
.include cells/medhold_mirror.spice

vsup vdd 0 {vdd}
iib vdd ibias dc 2u
iib2 vdd ibias2 dc 2u
vlevel vin 0 dc 0.5

* channel blocks; reset and gate high close the loop with the latch held clear
xcore vdd 0 vin vfb vtrk ka rsth hold x ibg ibk medhold_core
xbuf vdd 0 hold vout vout ibb medhold_buf
xcmp vdd 0 x ibc rise stop medhold_cmp
xlatch vdd 0 rise stop vreset vtrk pk ka rsth medhold_latch
xbias vdd 0 ibias ibg ibb ibc ibk medhold_bias
cadc vout 0 1p
vtrk vtrk 0 {vdd}
vreset vreset 0 {vdd}

* loop break: closed for dc, open above a millihertz
lbreak vout vfb 1g
cbreak vfb vinject 1
vinject vinject 0 dc 0 ac 1

* second core for gm alone, x held near its resting level
xcore2 vdd 0 vin vfb2 vtrk ka2 rsth2 hold2 x2 ibg2 ibk2 medhold_core
xbias2 vdd 0 ibias2 ibg2 ibb2 ibc2 ibk2 medhold_bias
rload2 vdd ibb2 100k
rload3 vdd ibc2 100k
vx2 x2 0 dc {vdd-0.5}
vfb2 vfb2 vin dc 0 ac 1
vka2 ka2 0 {vdd}
vrst2 rsth2 0 0

.control
set num_threads=1
let pm_worst = 1000
let missed = 0
foreach level 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter vlevel dc = $level
  ac dec 40 100 1g
  let loopgain = -v(vout)/v(vfb)
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  let gm = mag(i(vx2))/mag(v(vfb2))
  let gm_level = -1
  let ugf = -1
  let phase_ugf = 1000
  meas ac gm_level find gm at=1k
  meas ac ugf when gain_db=0 cross=last
  meas ac phase_ugf find phase_deg when gain_db=0 cross=last
  let mv = $level*1000
  if ugf > 0 & phase_ugf < 1000 & gm_level > 0
    let pm = 180 + phase_ugf
    let ugf_mhz = ugf/1e6
    let gm_us = gm_level*1e6
    echo pm_deg_$&mv = $&pm
    echo ugf_mhz_$&mv = $&ugf_mhz
    echo gm_us_$&mv = $&gm_us
    if pm < pm_worst
      let pm_worst = pm
    end
  else
    let missed = missed + 1
    echo loop: no unity-gain crossing at $level V
  end
end
if missed = 0
  let pm_deg = pm_worst
  print pm_deg
end
.endc
.end
