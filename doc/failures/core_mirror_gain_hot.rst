Gate current lost at x at rest when hot
=======================================

The core's row was first the transconductance into hold through the core's own mirror, the ac current into hold over v(vin) at 1 kHz with hold held at ac ground. On the extracted core it missed the limit of 1.3 at ss_cold (1.39) and at ff_hot (1.67). At ff_hot only 2.7 to 4.5 uS reached hold, against 15.3 to 18.8 uS at tt.

At ff_hot with 0.85 V in, the resting mirror leaves x at 1.778 V, 0.20 V below vdd, and the twelve xpx units that return i0 to x leave saturation. Each has an output conductance of 1.13 uS there (13 nS at tt, where x rests 0.49 V below vdd), 13.5 uS in all against 0.18 uS for the ten M1 units, so most of the gate's signal current at rest flows into xpx and not into M1 (ngspice on the extracted core, operating point and 1 kHz admittance of x). This is where the resting loop gain goes at 85 C. The gate bench holds x at vdd - 0.5 V and does not see it.

The row now measures the gate's own transconductance at x, with x at the resting voltage that the core's mirror gives it and shorted to ground only for the ac step. It gives 1.07 to 1.13 at the three corners. The loss at x is a matter for the loop and is left to the loop bench on the extracted core.

With the settled sizes (1.12/0.35 mirror units, four xpx units and a stacked pair), x rests 0.42 to 0.44 V below vdd at ff_hot over the three input levels (ngspice operating point on the extracted core).

The fix is in the gate. I0 is now about 2.7 uA, returned by four units and a stacked pair, so the return's conductance at x falls in proportion, and the 1.12/0.35 mirror units (failure note mirror_dibl_cold) rest x lower. The loop's unity gain at rest is 0.83 to 1.60 MHz at every corner and crossing (loop bench, extracted core, doc/corners.rst), against 0.28 to 0.38 MHz at ff_hot before.
