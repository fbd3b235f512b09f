Wiring capacitance on x in the first floorplan
==============================================

The first floorplan put the gate's rows in one stack and the mirror's rows with Ch in a second stack beside it. Magic gave 27.6 fF of wiring on x (signoff extract, tt). x ran in four channels, its riser crossed from one stack to the other, and about 155 um of its tracks lay 0.2 um from supply tracks. The architecture allows 30 fF on x in all, and the gate's own devices already put 14 fF there (gate bench, tt, schematic).

The twelve xpx units were moved into the mirror's PMOS row, six on each side of M1 and M2, and xc1 into the mirror's NMOS row with x on its source side, next to that row. Tracks of x are now kept 0.9 um from their neighbours and other risers 2 um from the riser of x. Each diode's gate joins its own drain strap, so M1 needs no track above its row. The wiring on x fell to 16.2 fF. About 7 fF of it is in the drains of the xpx units, which span 53 um of the row, so x stays above the 30 fF budget by a few femtofarads until those units change.
