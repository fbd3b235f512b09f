medhold_core hold step as ka falls at the end of tracking, ka driven by the latch

* transient settings, tightened through the header for the convergence check
.param relscale=1 stepscale=1
.csparam reltol={1e-5*relscale} tmax={2n*stepscale}

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* the step is a fraction of a millivolt on the hold node
.options vntol=1e-8 abstol=1e-14

vdd vdd 0 {vdd}
iib vdd ibias 2u
xbias vdd 0 ibias ibg ibb ibc ibk medhold_bias

* tracking 0.85 V at rest, loop closed through the buffer
vsrc src 0 0.85
rsrc src vin 1k
xcore vdd 0 vin vout gate ka rsth hold x ibg ibk medhold_core
xbuf vdd 0 hold vout vout ibb medhold_buf
* the comparator loads x, and the latch takes rise and stop from the sources below
xcmp vdd 0 x ibc risecmp stopcmp medhold_cmp
cout vout 0 1.02p
cwx x 0 2f
cwka ka 0 3f
cwrst rsth 0 3f
cwrise risecmp 0 2f
cwstop stopcmp 0 2f

* latch cleared until 100 ns, armed at 200 ns, set by stop at 1 us
vreset reset 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
vgate gate 0 {vdd}
vrise rise 0 pwl(0 0 200n 0 200.5n {vdd} 300n {vdd} 300.5n 0)
vstop stop 0 pwl(0 0 1u 0 1.0005u {vdd})
xlatch vdd 0 rise stop reset gate pk ka rsth medhold_latch
cpk pk 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hold) v(ka)
option reltol=$&reltol
tran 1n 2u 0 $&tmax
wrdata ka_step v(hold) v(ka)
.endc
.end
