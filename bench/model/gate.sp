medhold_core gate transconductance and offset at rest, and its largest sink

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

vdd vdd 0 {vdd}

* tracking at rest: shaper through 1 kohm, hold loop closed through the buffer
iib vdd ibias 2u
xbias vdd 0 ibias ibg ibb ibc ibk medhold_bias
rlc vdd ibc 100k
vsrc src 0 0.5 ac 1
rsrc src vin 1k
xcore vdd 0 vin vfb trk ka rsth hold x ibg ibk medhold_core
vtrk trk 0 {vdd}
vka ka 0 {vdd}
vrst rsth 0 0
xbuf vdd 0 hold vout vout ibb medhold_buf
* adc sampling capacitance and wiring
cout vout 0 1.02p

* vfb follows vout at dc and is grounded above a millihertz, x is held at its
* resting voltage for ac and the gate's current flows through vmeas
lfb vout vfb 1g
cfb vfb 0 1
cx x meas 1
vmeas meas 0 0

* largest sink, vin 0.3 V above vfb at 0.85 V, x on the mirror, hold held
iib2 vdd ibias2 2u
xbias2 vdd 0 ibias2 ibg2 ibb2 ibc2 ibk2 medhold_bias
rlb2 vdd ibb2 100k
rlc2 vdd ibc2 100k
vsrc2 src2 0 1.15
rsrc2 src2 vin2 1k
vfb2 vfb2 0 0.85
xcore2 vdd 0 vin2 vfb2 trk ka rsth hold2 x2 ibg2 ibk2 medhold_core
vhold2 hold2 0 0.85

.control
set num_threads=1
save v(vin) v(vfb) i(vmeas) i(vhold2) v(vin2)

op
echo "result sink = $&v(vin2) $&i(vhold2)"

* level, vin and vin - vfb at rest, then the transconductance
foreach level 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter vsrc dc = $level
  op
  let difference = v(vin) - v(vfb)
  echo "result rest = $level $&v(vin) $&difference"
  ac lin 1 1k 1k
  let gm = real(-i(vmeas)/(v(vin)-v(vfb)))
  echo "result gm = $level $&gm"
end
.endc
.end
