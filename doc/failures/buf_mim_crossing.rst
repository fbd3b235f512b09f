Buffer unity gain at ff devices with high MIM capacitance
=========================================================

With ff devices and the passives at their high corner, a crossing outside the three signoff corners, the lowest loop unity gain over the levels fell to 8.0 MHz (buf bench, ff devices at 85 C and 1.98 V with high capacitors, schematic). The Miller capacitor of 12 by 12 um grows to 0.33 pF there while the pairs' gm is at its lowest, at 85 C. The capacitor was cut to 11.5 by 11.5 um, and the output device was shortened to L=0.35 um (W=14 um) to lighten node x and win back the phase margin at ff_hot, which gives 8.7 MHz at that crossing and 66 degrees at ff_hot.
