medhold_core hold capacitance and leakage while holding

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* the default gmin across each junction on hold adds pA to a leakage of a fraction of a pA
.options gmin=1e-18 abstol=1e-16

vdd vdd 0 {vdd}
iib vdd ibias 2u
xbias vdd 0 ibias ibg ibb ibc ibk medhold_bias
rlc vdd ibc 100k

* holding: gate low, keep-alive off, reset off, x pulled up by the mirror's own switch
vsrc src 0 0.5
rsrc src vin 1k
xcore vdd 0 vin vout trk ka rsth hold x ibg ibk medhold_core
vtrk trk 0 0
vka ka 0 0
vrst rsth 0 0
vhold hold 0 0.85 ac 1
xbuf vdd 0 hold vout vout ibb medhold_buf
cout vout 0 1.02p

.control
set num_threads=1
save i(vhold) v(x)

* level, net current into hold, x
foreach level 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter vhold dc = $level
  op
  echo "result leak = $level $&i(vhold) $&v(x)"
end

alter vhold dc = 0.85
ac lin 1 100k 100k
let capacitance = -imag(i(vhold))/(2*pi*frequency)
echo "result ch = $&capacitance"
.endc
.end
