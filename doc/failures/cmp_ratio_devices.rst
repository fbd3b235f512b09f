Comparator thresholds off by two
================================

The first comparator set its rise and stop thresholds with replica devices of other widths than the mirror's m1 units (a W = 5 um device standing for five W = 1 um units). Short- and narrow-channel effects moved the replica's current by about a factor of two, so the rise threshold came out near 10 times rest instead of 5 (cmp bench, tt, schematic). Every ratio is now built from identical unit devices repeated as instances: the rise replica is two m1 units at 20 nA, the stop replica four m1 units over a ten-unit series sink. The cmp bench gives a rise ratio of 6.4 and a stop ratio of 0.32 at tt.
