Input selector kicking the shaper output as a hold starts
=========================================================

The input selector's pass devices were driven straight from trk (the NMOS) and from a minimum inverter (the PMOS and the pull-down xtz, 1/0.15 um), and trk falls in about 0.1 ns behind the core's own buffer. The pass devices' channel charge and their gate overlap then left through the shaper's 1 kohm: the kick bench (three levels, every block extracted, signoff run) gave 18.1, 12.8 and 26.1 mV on vin at tt, ss_cold and ff_hot as gate fell, and dips of 576, 443 and 645 mV as gate rose.

First attempt, not landed: longer drivers (L of 1 to 4 um) in front of both pass devices, with xtz left strong. The kick grew to 12 to 73 mV (hand-edited extracted netlist, three corners). With slow edges the strong pull-down conducts while the NMOS pass device is still on, and near 0.5 V it pulls vin down through it.

Second attempt, a diagnosis: xtz tied off. The worst kick stayed at 26.7 mV, so it is the pass devices' charge, while the dip fell to 11 mV, so the dip is vsel being pulled back up from vss, where xtz leaves it during a hold, into the pairs' gate capacitance.

Fix: the pass devices are driven through two inverters of 0.42/0.5 um (trkb for the PMOS, trkd for the NMOS), whose edges of a few ns let the charge leave slowly, and xtz is 0.42/4 um, so that its overlap with the pass devices draws little from the shaper and vsel falls in 0.1 to 0.5 us after a hold starts, which nothing awaits. The kick was 10 mV or less on the hand-edited netlist and 4.6, 3.3 and 8.3 mV in the signoff run on the redrawn core (row input_kick, limit 20 mV); the dip fell to 160, 99 and 222 mV. The dip remains: vsel idles at vss during a hold and is pulled back to vin when tracking starts. A change of that idle level was not attempted.
