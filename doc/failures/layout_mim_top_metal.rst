Top metal of the hold capacitor counted as wiring
=================================================

With met4 over the whole top plate of Ch and via3 on a 1 um grid, Magic gave 94.8 fF from hold to vss besides the 31.6 by 31.6 um MIM device (signoff extract, tt). Magic counts met4 over the bottom plate's met3 as wiring (84 aF/um² and 70 aF/um of fringe), although the top plate lies between the two. Seven met4 stripes over columns of via3 still gave 46 fF, because the fringe along their edges outweighs their area. The top plate is now contacted by a 4 by 4 um met4 pad with 25 via3 in one corner, next to the hold spine, and the wiring on hold is 7.7 fF.
