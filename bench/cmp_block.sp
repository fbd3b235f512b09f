medhold_cmp alone: thresholds against the resting mirror current, latch gates as load

.include cells/medhold_mirror.spice
.include cells/medhold_bias.spice
.include cells/medhold_latch.spice

vsup vdd 0 {vdd}
iib vdd ibias dc 2u
xbias vdd 0 ibias ibg ibb ibc ibk medhold_bias
rlg vdd ibg 100k
rlb vdd ibb 100k

* mirror with its diode driven by a current sink
xmirror vdd 0 x hold ka 0 ibk medhold_mirror
vka ka 0 {vdd}
vhold hold 0 0.8
isx x 0 dc 0
xcmp vdd 0 x ibc rise stop medhold_cmp

* the latch's input gates on rise and stop
xistop vdd 0 stop stopb medhold_latch_inv
xiset vdd 0 rise vdd armrise medhold_latch_nand2
xiwin vdd 0 stop vdd armfall medhold_latch_nand2

.control
set num_threads=1
save x rise stop i(vhold)
* 0.2 na steps, which the measures interpolate: the thresholds lie near 100 na and 8 na
dc isx 0 200n 0.2n

* a measure that fails leaves -1, so the ratios print negative
let x_rest = -1
let i_rest = -1
let i_rise = -1
let i_stop = -1
meas dc x_rest find v(x) when i(vhold)=0
meas dc i_rest when i(vhold)=0
meas dc i_rise when v(rise)=0.9 rise=1
meas dc i_stop when v(stop)=0.9 fall=1
let rest_na = i_rest*1e9
let rise_ratio = i_rise/i_rest
let stop_ratio = i_stop/i_rest
print rest_na x_rest rise_ratio stop_ratio
.endc
.end
