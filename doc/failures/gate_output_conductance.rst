Gate output conductance at x
============================

The first gate summed both pairs push-pull at x, with a PMOS mirror carrying half of the tail current (9 uA) into x. Its output conductance was 1.5 uS (tt, schematic, gate bench with x held at 1.3 V), three times the 0.53 uS of the mirror diode m1 at rest, so most of the gate's small-signal current bypassed m1 and the loop's effective Gm fell by a factor of four. A cascode on that device has no room, because x rests only 0.3 V below vdd at ff_hot. The difference of the pairs is now formed at the diode nodes d2 and d1 with a standing 6 uA, and only that standing current returns to x, through twelve 1/4 um PMOS units. The output conductance fell to 155 nS. It still takes about a quarter of the gate's current at rest, which the loop bench includes.
