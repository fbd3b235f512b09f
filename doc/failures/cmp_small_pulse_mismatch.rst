Smallest pulse lost in some mismatch samples at ff_hot
======================================================

The mismatch row of the 10 mV pulse at ff_hot (mc bench, 20 samples, extracted core) found 3 samples that hold nothing: the loop tracks the pulse, but the latch never arms. Nominally rise lasts about 1 us on such a pulse against the comparator's 400 ns persistence. The rise threshold is a replica of five M1 units, while the current that reaches hold is set by one M2 unit. In weak inversion a few millivolts of threshold mismatch in that unit move the mirror ratio at rest by tens of percent, so in some samples the hold node must rise much faster than nominal before rise asserts, and rise lasts less than the persistence.

Not fixed yet. A mirror ratio that rests on more than one output unit, or a shorter persistence checked again against the loop's own noise (noise bench), are the candidates. The row small_pulse_mismatch stays open with its figure.
