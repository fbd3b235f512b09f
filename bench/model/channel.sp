medhold channel and sequencer on the model bench's pulses

* transient settings, tightened through the header for the convergence check
* at reltol 1e-3 with 20 ns steps the arm latch once flipped on a stop edge with its set
* input low, so hold decisions are simulated at 1e-4 and 5 ns (doc/convergence.rst)
.param relscale=1 stepscale=1
.csparam reltol={1e-4*relscale} tmax={5n*stepscale}

.include @header@
.include @netlist@
.include @stdcells@
.include bench/stimulus.inc
.include cells/medhold.spice

vsup vdd 0 pwl(0 0 2u {vdd})
vrst rst_n_source 0 pwl(0 0 3u 0 3.005u {vdd})
rrst rst_n_source rst_n 1k
iib vdd ibias dc 2u

* shaper behind its 1 kohm output
bshaper vsh 0 v = 0.5 + @shaper@
rsh vsh vin 1k

xdut vdd 0 vin vout ibias gate reset pk stop medhold
cadc vout 0 1p
xlogic vdd 0 rst_n pk stop gate reset hold medhold_logic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vout hold
option reltol=$&reltol
tran 2n @end@ 0 $&tmax
wrdata channel.dat vin vout hold
.endc
.end
