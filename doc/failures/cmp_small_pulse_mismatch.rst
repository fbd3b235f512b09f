Smallest pulse lost in some mismatch samples at ff_hot
======================================================

The mismatch row of the 10 mV pulse at ff_hot (mc bench, 20 samples, extracted core) found 3 samples that hold nothing: the loop tracks the pulse, but the latch never arms. Nominally rise lasts about 1 us on such a pulse against the comparator's 400 ns persistence. The rise threshold is a replica of five M1 units, while the current that reaches hold is set by one M2 unit. In weak inversion a few millivolts of threshold mismatch in that unit move the mirror ratio at rest by tens of percent, so in some samples the hold node must rise much faster than nominal before rise asserts, and rise lasts less than the persistence.

The rise stage's input pair weighs more than M2. With the mismatch of one group of devices at a time removed, the spread of ln of the arm slope over 20 samples at ff_hot is 0.43, of which the pair accounts for 0.30, M2 for 0.19 and the rise reference chain for 0.14 (DC sweep of the cmp bench's set-up, schematic). A shorter persistence helps only the samples in which rise does assert, and the false-hold estimate at tt allows about 350 ns at the landed arm slope (Rice's formula on the landed schematic's .noise). A 2/1 rise pair with the rise reference at 7.3 nA a unit held all 20 samples on the core as drawn, with a false-hold estimate of 0.331 mV at tt on the schematic core (Corners, crossings and margins, section Attempts at the mismatch rows, attempt 6).

Not fixed in the landed cells. The row small_pulse_mismatch stays open with its figure.
