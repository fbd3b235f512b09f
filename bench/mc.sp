medhold pedestal of a 300 mV pulse, one mismatch sample

.include bench/stimulus.inc
.include cells/medhold.spice


vsup vdd 0 pwl(0 0 2u {vdd})
vrst rst_n_source 0 pwl(0 0 3u 0 3.005u {vdd})
rrst rst_n_source rst_n 1k
iib vdd ibias dc 2u

.param t1=10u a1=0.3
.csparam t1={t1} a1={a1}
bshaper vsh 0 v = 0.5 + a1*crrc4(time-t1)
rsh vsh vin 1k

xdut vdd 0 vin vout ibias gate reset pk stop medhold
cadc vout 0 1p
xlogic vdd 0 rst_n pk stop gate reset hold medhold_logic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vout hold
tran 2n 16u 0 20n
wrdata mc.dat vin vout hold
echo pulse $&t1 $&a1 1
.endc
.end
