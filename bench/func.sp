medhold channel and sequencer, pulses from power-up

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

* shaper behind its 1 kohm output
* p3 arrives 1 us before the second hold ends, p5 2.1 us before a settle ends,
* p7 while vout sits 3 mV above vin after a fast baseline drop,
* p8 peaking as reset falls, p9 after the stop timeout that p8 leaves behind
.param t1=10u a1=0.3 t2=30u a2=0.03 t3=41.5u a3=0.7 t4=55u a4=0.1
.param t5=69.3u a5=0.7 t6=90u a6=0.1 tdrop=110u t7=110.5u a7=0.7
.param t8=124.9u a8=0.7 t9=142u a9=0.1
.csparam t1={t1} a1={a1} t2={t2} a2={a2} t3={t3} a3={a3} t4={t4} a4={a4}
.csparam t5={t5} a5={a5} t6={t6} a6={a6} t7={t7} a7={a7} t8={t8} a8={a8} t9={t9} a9={a9}
bshaper vsh 0 v = 0.5 + a1*crrc4(time-t1) + a2*crrc4(time-t2) + a3*crrc4(time-t3) + a4*crrc4(time-t4)
+ + a5*crrc4(time-t5) + a6*crrc4(time-t6) + a7*crrc4(time-t7) + a8*crrc4(time-t8) + a9*crrc4(time-t9)
+ - 0.003*min(max((time-tdrop)/0.2u,0),1)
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
tran 2n 150u 0 $&tmax
wrdata func.dat vin vout hold
echo pulse $&t1 $&a1 1
echo pulse $&t2 $&a2 1
echo pulse $&t3 $&a3 0
echo pulse $&t4 $&a4 1
echo pulse $&t5 $&a5 0
echo pulse $&t6 $&a6 1
echo pulse $&t7 $&a7 1
echo pulse $&t8 $&a8 0
echo pulse $&t9 $&a9 1
.endc
.end
