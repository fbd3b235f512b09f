medhold pedestal and linearity from 10 to 700 mV

.include bench/stimulus.inc
.include cells/medhold.spice

* transient settings, tightened by relscale and stepscale for the convergence check
* at reltol 1e-3 with 20 ns steps the arm latch once flipped on a stop edge with its set
* input low, so hold decisions are simulated at 1e-4 and 5 ns (doc/convergence.rst)
.param relscale=1 stepscale=1
.csparam reltol={1e-4*relscale} tmax={5n*stepscale}

vsup vdd 0 pwl(0 0 2u {vdd})
vrst rst_n_source 0 pwl(0 0 3u 0 3.005u {vdd})
rrst rst_n_source rst_n 1k
iib vdd ibias dc 2u

* one pulse every 20 us, each after the last one's hold and reset
.param a0=0.01 a1=0.02 a2=0.05 a3=0.1 a4=0.2 a5=0.3 a6=0.4 a7=0.5 a8=0.6 a9=0.7
.csparam a0={a0} a1={a1} a2={a2} a3={a3} a4={a4} a5={a5} a6={a6} a7={a7} a8={a8} a9={a9}
bshaper vsh 0 v = 0.5 + a0*crrc4(time-10u) + a1*crrc4(time-30u) + a2*crrc4(time-50u) + a3*crrc4(time-70u)
+ + a4*crrc4(time-90u) + a5*crrc4(time-110u) + a6*crrc4(time-130u) + a7*crrc4(time-150u)
+ + a8*crrc4(time-170u) + a9*crrc4(time-190u)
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
tran 2n 196u 0 $&tmax
wrdata sweep.dat vin vout hold
echo pulse 10e-6 $&a0 1
echo pulse 30e-6 $&a1 1
echo pulse 50e-6 $&a2 1
echo pulse 70e-6 $&a3 1
echo pulse 90e-6 $&a4 1
echo pulse 110e-6 $&a5 1
echo pulse 130e-6 $&a6 1
echo pulse 150e-6 $&a7 1
echo pulse 170e-6 $&a8 1
echo pulse 190e-6 $&a9 1
.endc
.end
