Mirror ratio at rest falls when cold
====================================

M1 is a diode, so its Vsd is one Vsg, while M2's is vdd less the held level, 1.48 V at 1.98 V and a 0.5 V input. With 0.25 um units the drain-induced barrier lowering of M2 made the two carry a ratio near 7 at rest instead of 10, and less when cold, where the same barrier shift weighs more against a smaller thermal voltage. Less M1 current at rest means a slower mirror pole at x and, with a smaller ratio, a higher loop unity gain. At ff, -40 C and 1.98 V the loop margin fell to 40.5 degrees at 0.5 V in (loop bench, schematic, with --at temp=-40).

The mirror units are now 1.12/0.35 um, the same W/L, so the headroom at the peak slew current is unchanged and the ratio at rest is nearer 9. The comparator's replica units follow the mirror unit.
