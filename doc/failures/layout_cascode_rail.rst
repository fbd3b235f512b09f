No riser for vss beside the cascode row
=======================================

With xc1 in a row of its own to the right of the mirror's PMOS row, the script stopped with "no room for the riser of vss". The cascode row sits on the mirror row's baseline, so its vss rails lie at the heights of the mirror row's kmid and hold tracks, and they could not run left to a riser. To the right, the tracks of the NMOS pair row would have crossed those of its neighbour.

The cascode row stands over Ch, whose bottom plate is on vss. Its bottom rail now runs 0.5 um past its ring and drops on met3 to the bottom plate, and the riser of vss no longer serves that row (PLATE_TIED in the script).
