medhold_buf offset and small-step time constant with the ADC load

* transient settings, tightened through the header for the convergence check
.param relscale=1 stepscale=1
.csparam reltol={1e-3*relscale} tmax={0.2n*stepscale}

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

vdd vdd 0 {vdd}
iib vdd ibias 2u
xbias vdd 0 ibias ibg ibb ibc ibk medhold_bias
rlg vdd ibg 100k
rlc vdd ibc 100k
rlk ibk 0 1meg

* input level plus a 10 mV step at 200 ns
vlevel base 0 0.85
vstep in base pwl(0 0 200n 0 201n 10m)
xbuf vdd 0 in out out ibb medhold_buf
* adc sampling capacitance and wiring
cout out 0 1.02p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out)

* level, input, output
foreach level 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter vlevel dc = $level
  op
  echo "result offset = $level $&v(in) $&v(out)"
end

foreach level 0.5 0.85 1.2
  alter vlevel dc = $level
  option reltol=$&reltol
  tran 0.2n 1u 0 $&tmax
  wrdata buf_step_$level v(in) v(out)
  echo "result step = $level"
end
.endc
.end
