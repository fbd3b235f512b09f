medhold input-referred noise of the tracking channel at the 0.5 V baseline

.include cells/medhold.spice

* KLU breaks .noise
.options sparse

vsup vdd 0 {vdd}
iib vdd ibias dc 2u

* shaper baseline behind its 1 kohm output
* the resistor is kept silent so that the figures are the channel's own noise
vsh vsh 0 dc 0.5 ac 1
rsh vsh vin 1k noisy=0

* gate and reset high as in SETTLE, so the loop tracks as in TRACK with the peak latch held clear
* with reset low the operating point can leave the latch set or metastable
vgate gate_source 0 {vdd}
rgate gate_source gate 1k
vreset reset_source 0 {vdd}
rreset reset_source reset 1k

xdut vdd 0 vin vout ibias gate reset pk stop medhold
cadc vout 0 1p
xpk_load pk 0 0 vdd vdd pk_buffered sky130_fd_sc_hd__buf_1
xstop_load stop 0 0 vdd vdd stop_buffered sky130_fd_sc_hd__buf_1

.csparam half = {vdd/2}

.control
set num_threads=1

* operating point: loop closed, latch clear
op
let vout_offset_mv = (v(vout) - 0.5)*1e3
if abs(vout_offset_mv) > 20 | v(pk) > half | v(xdut.ka) < half
  echo Error: noise_ac: the channel is not tracking at rest
  quit 1
end
echo vout_offset_mv = $&vout_offset_mv

* output and input-referred noise
noise v(vout) vsh dec 20 1k 100meg
setplot noise1
let frequency_real = real(frequency)
let points = length(frequency_real)
let low = frequency_real[0,points - 2]
let high = frequency_real[1,points - 1]
let step = high - low
let band = (low ge 9.999e3) and (high le 10.001e6)
let band_1m = (low ge 9.999e3) and (high le 1.001e6)

* shaper noise shape x^2/(1+x^2)^5 with x = 2 pi f tp/4, 1 at its peak
let shape_x = 2*pi*frequency_real*0.5u
let weight = shape_x^2/(1 + shape_x^2)^5/0.08192
let out_power = onoise_spectrum^2
let in_power = inoise_spectrum^2
let in_weighted = in_power*weight
let out_band = mean(step*band*(out_power[1,points - 1] + out_power[0,points - 2])/2)*(points - 1)
let in_band = mean(step*band*(in_power[1,points - 1] + in_power[0,points - 2])/2)*(points - 1)
let in_shaped = mean(step*(in_weighted[1,points - 1] + in_weighted[0,points - 2])/2)*(points - 1)
let out_band_1m = mean(step*band_1m*(out_power[1,points - 1] + out_power[0,points - 2])/2)*(points - 1)
let out_noise_uv = sqrt(out_band)*1e6
let out_noise_1m_uv = sqrt(out_band_1m)*1e6
let in_band_uv = sqrt(in_band)*1e6
let in_noise_uv = sqrt(in_shaped)*1e6
echo out_noise_uv = $&out_noise_uv
echo out_noise_1m_uv = $&out_noise_1m_uv
echo in_band_uv = $&in_band_uv
echo in_noise_uv = $&in_noise_uv
setplot noise2
let out_total_uv = onoise_total*1e6
echo out_total_uv = $&out_total_uv

* input-referred density at the shaper noise peak, 1/(pi tp)
noise v(vout) vsh lin 1 159.2k 159.2k
setplot noise3
let in_density_nv = inoise_spectrum*1e9
echo in_density_nv = $&in_density_nv

* noise at the comparator input, the mirror gate x
noise v(xdut.x) vsh dec 20 1k 100meg
setplot noise4
let points = length(frequency)
let frequency_real = real(frequency)
let low = frequency_real[0,points - 2]
let high = frequency_real[1,points - 1]
let step = high - low
let band = (low ge 9.999e3) and (high le 10.001e6)
let band_1m = (low ge 9.999e3) and (high le 1.001e6)
let x_power = onoise_spectrum^2
let x_band = mean(step*band*(x_power[1,points - 1] + x_power[0,points - 2])/2)*(points - 1)
let x_band_1m = mean(step*band_1m*(x_power[1,points - 1] + x_power[0,points - 2])/2)*(points - 1)
let x_noise_mv = sqrt(x_band)*1e3
let x_noise_1m_mv = sqrt(x_band_1m)*1e3
echo x_noise_mv = $&x_noise_mv
echo x_noise_1m_mv = $&x_noise_1m_mv
.endc
.end
