medhold_latch delay from stop to ka with the core's inputs on ka and rsth

* transient settings, tightened through the header for the convergence check
.param relscale=1 stepscale=1
.csparam reltol={1e-3*relscale} tmax={0.2n*stepscale}

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

vdd vdd 0 {vdd}
iib vdd ibias 2u
xbias vdd 0 ibias ibg ibb ibc ibk medhold_bias
rlb vdd ibb 100k
rlc vdd ibc 100k

* clear until 20 ns, armed by rise at 50 ns, set by stop at 150 ns
vreset reset 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vgate gate 0 {vdd}
vrise rise 0 pwl(0 0 50n 0 50.5n {vdd} 80n {vdd} 80.5n 0)
vstop stop 0 pwl(0 0 150n 0 150.5n {vdd})
xlatch vdd 0 rise stop reset gate pk ka rsth medhold_latch
cwka ka 0 3f
cwrst rsth 0 3f
* the sequencer's input cell
cpk pk 0 2f

* core tracking at 0.85 V
vin vin 0 0.85
xcore vdd 0 vin vin gate ka rsth hold x ibg ibk medhold_core
vhold hold 0 0.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(stop) v(ka) v(pk)
option reltol=$&reltol
* ngspice gave up one step short of 250 ns at ss_cold on the drawn latch (timestep too small),
* so the run ends at 300 ns
tran 0.1n 300n 0 $&tmax
wrdata latch_set v(stop) v(ka) v(pk)
.endc
.end
