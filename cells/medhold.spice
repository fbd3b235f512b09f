.subckt medhold vdd vss vin vout ibias gate reset pk stop

xcore vdd vss vin vout gate ka rsth hold x ibg ibk medhold_core
xbuf vdd vss hold vout vout ibb medhold_buf
xcmp vdd vss x ibc rise stop medhold_cmp
xlatch vdd vss rise stop reset gate pk ka rsth medhold_latch
xbias vdd vss ibias ibg ibb ibc ibk medhold_bias

.ends
