Wiring capacitance on x in the first floorplan
==============================================

The first floorplan put the gate's rows in one stack and the mirror's rows with Ch in a second stack beside it. Magic gave 27.6 fF of wiring on x (signoff extract, tt). x ran in four channels, its riser crossed from one stack to the other, and about 155 um of its tracks lay 0.2 um from supply tracks. The architecture allows 30 fF on x in all, and the gate's own devices already put 14 fF there (gate bench, tt, schematic).

The twelve xpx units were moved into the mirror's PMOS row, six on each side of M1 and M2, and xc1 into the mirror's NMOS row with x on its source side, next to that row. Tracks of x are now kept 0.9 um from their neighbours and other risers 2 um from the riser of x. Each diode's gate joins its own drain strap, so M1 needs no track above its row. The wiring on x fell to 16.2 fF. About 7 fF of it is in the drains of the xpx units, which span 53 um of the row, so x stays above the 30 fF budget by a few femtofarads until those units change.

At the settled sizes (four xpx units and a stacked pair, 1.12/0.35 mirror units, xc1 at 4/0.5), the same floorplan gave 11.6 fF. x still had a track in each mirror row and a 10 um riser between them, the risers of ka, vref and c1 crossed the x track, and the drain strap of every finger ran the full height of its column beside the source straps. The wiring came down in steps (signoff extract, tt):

======================================================================== =========
Change                                                                   x wiring
======================================================================== =========
rows reordered, kmid and rmid clear of x, risers 2 um from its straps    10.69 fF
xc1 in a row of its own beside the mirror row, x on one straight track   9.92 fF
diode bars below their rows, where the drain straps cross them           9.37 fF
one mcon on fingers up to 1.2 um wide, at the end facing the track       8.45 fF
other risers kept 2 um from the x track as well as from its straps       8.37 fF
rail columns of the mirror row strapped upwards, away from x             8.19 fF
island gap 0.3 um, ring gap 0.5 um, row gap 0.7 um                       8.09 fF
first track below a row at 0.4 um instead of 0.7 um                      7.96 fF
x track at the minimum met2 width of 0.14 um, with pads at its vias       7.80 fF
M2's hold column 1 um from the last x column of the M1 half beside it     7.82 fF
======================================================================== =========

Of the 7.96 fF, 5.5 fF is to vdd, mostly the n-well under the 38 um track and the M1 array, where every x gate faces a source column. The xpx units alone span 18 um of the track, because four fingers of 4 um channel lie between their outer drain columns.

The last change costs 0.02 fF of track length but takes the coupling between x and hold from 0.25 fF to 0.18 fF, which the loop values at about 0.35 deg. A gap of 1.5 um gave 0.17 fF for 7.86 fF in all.

Moving the x track to met3 made things worse (8.52 fF, 1.46 fF of it to vss). Magic's fringe coefficient to the well is larger for met3 than for met2 (41.0 against 37.8 aF/um per edge in the kit's tech file), and a met3 track loses the shielding that the diode bars below the mirror row give a met2 track. The 5.5 fF to vdd is about 4.1 fF in the M1 and M2 fingers, their poly bars and straps, and about 1.2 fF in the track over the n-well. Neither can change much without new device sizes or a new row order.
