Missed tops of mid-range pulses at ss_cold
==========================================

With the steering fixed and a 26 uA tail, the sweep at ss_cold still missed the top of the 400 mV pulse by 6.6 mV, against 1.2 mV at 300 mV and 3.5 mV at 500 mV, and the endpoint INL came to 3.52 mV against the specification's 3.5 (signoff run, schematic). During the rise the loop error reached 52 mV, where the moderately inverted pairs compress: the gate gave 8.1 uA instead of the 10.4 uA that its small-signal Gm would give, so the hold node was still 30 mV below vin when vin peaked. The tail was raised to 30 uA (fifteen units). The sweep at ss_cold then gave a worst pedestal of -5.7 mV (400 mV) and an INL of -2.65 mV (signoff sim sweep at ss_cold, schematic). The small-signal Gm became 212 to 240 uS over every corner, and the gate draws about 60 uA at tt.
