Comparator rows that the row builder split or could not reach
=============================================================

The first floorplan placed the input pairs' row second in its band, 14 um from the left edge, with the x track running from the rise pair's strap to the right edge of a 63 um wide block. The track and its 2 um clearance covered most of the band, and the riser of vstop found no place to reach the pair row ("no room for the riser of vstop"). The pair row now stands last in the bottom band, pushed against the right edge by an empty floorplan area, and the block is 47.7 um wide because the stop sink and the second-stage sources moved to a row of their own (nstop).

The load pairs were first ordered B A A B with one finger at each end. A dummy's rail column joins the next finger whose source is on the same rail, so the first B finger ran from the dummy's vdd column to its drain, and the A fingers could not share that drain and started a new island. The loads are now four fingers each, ordered B B A A A A B B with a dummy at both ends, which keeps every drain column shared and the pair common-centroid. For the same reason every odd piece of a bias row stands at an island end where no dummy joins it.
