Gate pairs starved at the ends of the input range
=================================================

In the first gate the NMOS pair drained into standard-Vt PMOS diodes 1.0 V below vdd, and the PMOS pair into standard-Vt NMOS diodes at 0.7 V. At 1.2 V in the NMOS pair's drains sat 20 mV above its tail node, and at 0.5 V the PMOS pair had 0.2 V across it, so each pair left the saturation region at its own end of the range. Gm fell to 28 uS at 1.2 V and the two PMOS devices differed by 2 uA at equal gates (tt, schematic, gate bench). The diodes that take the pairs' drains are now LVT (PMOS 8/2, NMOS 8/1 and 4/1), which leaves about 0.45 V across each pair at the ends of the range.
