Latch gates in the middle of an island had no gate strap
========================================================

The first row orders of medhold_latch listed the gates one after another, and the drawing stopped before any DRC or LVS run. Pieces merge into one island wherever their end columns share a net, so an inverter's vdd source joined the next nand2, and the three parallel nmos of the nor3 formed one island. A single finger takes its gate strap from a drain column at an island end, and xiset_pa and the nor3's middle devices had none. The row orders now take "|" between gates (a piece followed by "|" ends its island, an optional token in layout/rows.py that older orders do not use), and the nor3's top pmos xpks_pa stands in an island of its own, with xpks_p1 joined on the row's bottom track.
