Output unit of the mirror enlarged for matching
===============================================

M2 is one 1.12/0.35 um unit, and its threshold mismatch sets most of the spread of the loop's margin in the mismatch row at ff, -40 C and 1.98 V. Two ways of giving it four times the area at the same W/L were tried on the schematic core (Corners, crossings and margins, section Attempts at the mismatch rows). Neither was kept.

Two series pairs of units keep one unit's W/L and its channel length. At 2 nA the middle node of each pair has a high impedance, and the current into hold lags x by 10.4 degrees at 1.5 MHz, against 2.3 degrees for one unit (ngspice ac of the output devices alone at ff, -40 C and 1.98 V, x at its resting 1.244 V, hold at 0.5 V). With three more gates on x the loop's nominal margin at ff, -40 C and 1.98 V fell from 51.8 to 42.4 degrees (loop bench, schematic core), although the spread over 20 samples fell from 7.5 to 4.9 degrees.

One 2.24/0.7 um device has the same W/L but not the same current, because the threshold of the kit's pfet_01v8 rises with channel length. It carried 1/66 of the ten M1 units' current at rest instead of 1/7.9 (operating point of the loop deck at ff, -40 C and 1.98 V). The loop's unity gain fell to 0.26 MHz, and the 700 mV pulse's pedestal at ss_cold to -216 mV (sweep bench, schematic core).

M2 can therefore grow only as more 1.12/0.35 units in parallel, with M1 grown in step to keep k. Each unit puts 0.93 fF of gate on x at rest (operating point at ff, -40 C), about half a degree of the loop's margin.
