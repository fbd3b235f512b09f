Gate transconductance lost at the summing node
==============================================

With the PMOS pair at L = 0.35 um and 2 uA standing in the summing diode, the gate gave 111 uS at 0.5 V against 183 uS at 1.0 V (tt, schematic, gate bench). The pair's drain conductance was 25 uS, as large as the 26 uS input conductance of the low-voltage cascode mirror at d1, so half of the signal current stayed in the pair. The pair was lengthened to 170/0.5 um (14 uS) and the standing current i0 raised to 6 uA (91 uS at the mirror input). The gate bench then gave 187 to 209 uS over 0.5 to 1.2 V at tt.
