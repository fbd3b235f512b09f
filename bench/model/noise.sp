medhold noise at the comparator's input of the tracking channel at the 0.5 V baseline

.include @header@
.include @netlist@
.include @stdcells@
.include cells/medhold.spice

* KLU breaks .noise
.options sparse

vsup vdd 0 {vdd}
iib vdd ibias dc 2u

* the source resistor is kept silent so that the device part is the channel's own
vsh vsh 0 dc 0.5 ac 1
rsh vsh vin 1k noisy=0

* gate and reset high as in SETTLE, so the loop tracks with the peak latch held clear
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
set wr_singlescale
set wr_vecnames
op
if abs(v(vout) - 0.5) > 0.02 | v(pk) > half | v(xdut.ka) < half
  echo Error: noise: the channel is not tracking at rest
  quit 1
end
let vx = v(xdut.x)
let vrise = v(xdut.xcmp.vrise)
let vstop = v(xdut.xcmp.vstop)
echo op_vx = $&vx
echo op_vrise = $&vrise
echo op_vstop = $&vstop
noise v(xdut.x) vsh dec 40 1k 100meg
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
.endc
.end
