Buffer unity gain low on the PMOS pair
======================================

The first buffer reached a loop unity gain of only 5.3 MHz at 0.5 V against 7.5 MHz at 1.2 V (ss_cold, schematic, loop-gain sweep of an early buf bench), below the 8 MHz needed at every level. The PMOS pair (W=16, L=1 um) ran in moderate inversion at 1 uA a side, so its gm/Id was about 17 against 24 for the NMOS pair, and the 0.47 pF Miller capacitor was sized for the NMOS side. The PMOS pair was made W=20, L=0.5 um, the NMOS tail was set to 3:4 of the steered current and the capacitor cut to 11.5 by 11.5 um, which gives 10.2 to 13.6 MHz at every level and corner.
