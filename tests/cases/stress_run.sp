two nested inverters and a stack, for the device-voltage measurement
xdut top_in top_out vdd 0 pair
vsup vdd 0 1.8
.end
