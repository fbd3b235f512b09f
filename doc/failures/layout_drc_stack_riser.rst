Contacts on the stack's inner column and vias off the end of a rail
===================================================================

The first drawing at the settled sizes failed the kit's KLayout deck and Magic's rules twice.

The inner node xt of the stacked pair xpx04 and xpx05 is one shared column that needs no metal, so the script leaves it without a strap. Its mcons were still drawn and had no met1 over them (m1.4, met1.4). Columns without a strap now get no mcons.

The vss riser drew a via2 at the height of every vss track, also at the cascode row's rails, which end at the bottom plate of Ch and do not reach the riser (via2.4_a, met2.2). A via2 is now drawn only where a track spans the riser.
