No hold for 10 mV at ff_hot
===========================

In the sweep run at ff_hot (signoff run, schematic) the 10 mV pulse gave no hold. At 85 C the short output device m2 carries 1.6 times the current per unit of the diode m1 at rest, because its drain sits a volt lower (drain-induced barrier lowering in weak inversion). The rise threshold, set as a density of m1 units, then needed the hold node to rise at 7.6 mV/us, against at most 9.2 mV/us for a 10 mV pulse, of which the first 2 mV went into the loop's offset at that corner. The rise reference is now five m1 units at 8 nA each instead of two at 10 nA, which puts the rise ratio at 5.1, 3.9 and 6.4 times rest (cmp bench at tt, ss_cold, ff_hot). With the m2 to m1 ratio of each corner, that is an arm slope of about 3.9 mV/us at tt and 5.8 mV/us at ff_hot, estimated by hand from those figures.
