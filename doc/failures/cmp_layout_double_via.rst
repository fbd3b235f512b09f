Double via2 cuts where two rows of a band share a riser
======================================================

The first drawing of the comparator failed the kit's KLayout deck on via2.1a_b (via2 longer than 0.2 um) at four places in the band of nlogic and nstop. Both rows have a bottom track of the same net, and the two tracks, 150 nm apart in height, overlap where they meet the shared riser. The riser drew a via2 at the height of each track, and the two overlapping cuts merged into one 0.35 um long.

The shared drawing module (layout/rows.py) now draws one via2 where the tracks of one net meet their riser at overlapping heights, in every block; the comparator first did this by deleting overlapping cuts after its block was built. The two tracks overlap in met2, so one cut joins both to the riser.
