.subckt medhold vdd vss vin vout ibias gate reset pk stop

xcore vdd vss vin vout gate ka rsth hold x ibg ibk medhold_core
xbuf vdd vss hold vout ibb medhold_buf
xcmp vdd vss x ibc rise stop medhold_cmp
xlatch vdd vss rise stop reset gate pk ka rsth medhold_latch
xbias vdd vss ibias ibg ibb ibc ibk medhold_bias

* estimated wire loads
cwout vout vss 20f
cwx x vss 2f
cwka ka vss 3f
cwrst rsth vss 3f
cwrise rise vss 2f
cwstop stop vss 2f
cwibg ibg vss 3f
cwibb ibb vss 3f
cwibc ibc vss 3f
cwibk ibk vss 3f

.ends
