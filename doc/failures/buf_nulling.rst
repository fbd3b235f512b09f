Buffer phase margin short at ff_hot
===================================

With the nulling transistor at W=0.5, L=1 um the phase margin at ff_hot fell to 64.7 degrees at 1.2 V (buf bench, ff_hot, schematic), under the 65 degrees aimed for. The device gives only about 10 kohm there, 2.4 times 1/gm of the output stage, so its zero sat near 70 MHz and did little against the second pole near 28 MHz. Lengthening it to L=2.5 um gives 26 to 44 kohm over the corners, which puts the zero near the unity gain, and the margin at ff_hot is now 66 degrees with at least 12 dB of gain margin at every corner.
