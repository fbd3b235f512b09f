medhold_core mirror ratio and keep-alive current, hold at 0.85 V

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

vdd vdd 0 {vdd}
iib vdd ibias 2u
xbias vdd 0 ibias vdd ibb ibc ibk medhold_bias
rlb vdd ibb 100k
rlc vdd ibc 100k

* the gate is left without bias, so the sink on x alone sets the mirror's input
xcore vdd 0 vin vin trk ka rsth hold x vdd ibk medhold_core
vin vin 0 0.85
vtrk trk 0 0
vka ka 0 {vdd}
vrst rsth 0 0
vhold hold 0 0.85
isx x 0 dc 0

.control
set num_threads=1
save v(vdd) i(vhold)
setplot const
let supply = 0

* keep-alive on and off, no input
op
echo "result rest_kahigh = $&i(vhold)"
let const.supply = v(vdd)
alter vka dc = 0
op
echo "result rest_kalow = $&i(vhold)"
setplot const
alter vka dc = $&supply

* input current from 2 nA to 40 uA, and hold current
foreach current 2e-9 3e-9 5e-9 1e-8 2e-8 3e-8 5e-8 1e-7 2e-7 5e-7 1e-6 2e-6 5e-6 1e-5 2e-5 4e-5
  alter isx dc = $current
  op
  echo "result mirror = $current $&i(vhold)"
end
.endc
.end
