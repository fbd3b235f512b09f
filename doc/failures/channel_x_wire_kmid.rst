The channel's x wire beside the keep-alive switch's middle node
===============================================================

On the whole extracted channel the hold loop kept 43.7 degrees of phase margin at ff, -40 C, 1.98 V and 0.5 V, under the 45 degrees of row loop_stability_cold_channel, where the extracted blocks without the wiring between them keep 46.3 degrees (bench/loop_channel.py).

Cause: the channel's x wire ran on met2 at the height of the two x tracks, from the core's edge to the start of its x track, across the met1 strap of kmid, the middle node of the keep-alive switch. That coupled x to kmid by 0.235 fF, which the core alone does not have. kmid follows hold through the switch, so the coupling feeds x forward to hold, at about 1 degree of margin for every 0.1 fF; it alone took 2.3 of the 2.6 degrees that the wiring cost.

Fix: layout/medhold.py carries x on a minimum-width met4 wire 0.8 um above the tracks' height, between via stacks on the ends of the comparator's and the core's x tracks. x now couples 0.024 fF to kmid, and the row gives 45.2 degrees (signoff run of signoff/channel.toml). The variants tried are in corners.rst, Attempts on the channel's wiring.
