medhold arm latch against stop edges with rise low, from a wander of the baseline while tracking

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

* baseline wander behind the shaper's 1 kohm, from 10 us, after the discard window
* a 2 mV drop in 250 ns gives a sharp stop edge, a 3 mV/us fall, past the stop slope of
* 1.2 to 1.4 mV/us at every corner, a slow one with x near its threshold; each climb is at
* 1.33 mV/us, below the rise threshold's slope at every corner
vsh vsh 0 pwl(0 0.5 10u 0.5 10.25u 0.498 11.75u 0.5 12.15u 0.4988 13.05u 0.5) r=10u
rsh vsh vin 1k

xdut vdd 0 vin vout ibias gate reset pk stop medhold
cadc vout 0 1p
xlogic vdd 0 rst_n pk stop gate reset hold medhold_logic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(stop) v(xdut.rise) v(xdut.xlatch.arm) v(pk) v(hold) v(reset)
option reltol=$&reltol
tran 2n 56.5u 0 $&tmax
wrdata armstop.dat v(stop) v(xdut.rise) v(xdut.xlatch.arm) v(pk) v(hold) v(reset)
echo wander 10e-6 56.5e-6
.endc
.end
