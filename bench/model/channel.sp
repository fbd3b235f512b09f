medhold channel and sequencer on the model bench's pulses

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
tran 2n @end@ 0 20n
wrdata channel.dat vin vout hold
.endc
.end
