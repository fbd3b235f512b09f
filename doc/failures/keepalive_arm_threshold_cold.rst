Keep-alive of three or four units arms the latch at ss_cold
===========================================================

The loop's margin at ff, -40 C and 1.98 V rises with the resting current k Ik through the mirror pole, so the keep-alive sink was raised from one unit (about 2.1 nA) to three and to four units. The arm slope, the hold node's rising slope at which rise fires, is (R - 1) Ik / Ch for a rise threshold at R times rest, and it must stay near 3 mV/us at tt for the false-hold estimate. With three or four times Ik the rise reference moves to 1.5 to 1.8 times rest, and two things follow.

Cause. R is a ratio of M2's current per unit to the replica's, and M2 carries more per unit than M1 at its larger drain voltage, most when hot and least when cold. Near R = 1 that shift is a large part of R - 1. With three units and the rise reference at thirteen units on six copies, the model bench's block runs gave an arm slope of 2.96 mV/us at ff_hot but 1.05 mV/us at ss_cold, and the model_noise bench stopped at ss_cold because the channel's own noise alone arms the latch more than once a second there. With four units, a 20:2 mirror and fifteen reference units on four copies, ss_cold gave 0.77 mV/us (runs on the drawn core, recorded in Corners, crossings and margins, section Attempts on the drawn core, attempts 11 and 13). The same closeness to rest multiplies the threshold's mismatch by R / (R - 1) in the small pulse row.

Fix. A keep-alive between the two: two sink units on a fourteen-unit reference diode, 3.4 to 3.7 nA in the model bench's block runs against 2.2 to 2.4 nA before, with the rise reference at eleven units on five copies (9.1 nA a unit), a rise pair of 4/1 um with 4/2 um loads and the references' single devices made two-by-two series-parallel units. On the drawn core the arm slope is 2.22 mV/us at ss_cold and 4.81 mV/us at ff_hot, the small pulse holds in 20 of 20 samples, the loop's nominal margin at the crossing is 47.5 degrees, and the lowest of 40 comparator samples at ss_cold keeps its rise threshold at 1.50 times rest (1.53 before the change, 1.38 where the own noise armed). The worst mismatch sample of the loop stays below 45 degrees (row loop_stability_mismatch open), and the false-hold estimate at ss_cold falls to 0.227 mV of shaper noise, below the 0.3 mV aim (Corners, crossings and margins, attempts 11 to 17).
