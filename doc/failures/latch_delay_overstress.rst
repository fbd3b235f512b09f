Latch delay inverters driving nodes past the rails
==================================================

The stress bench (signoff/channel.toml, whole extracted channel, one 700 mV event cycle with the sequencer co-simulated) found 2.40, 2.14 and 2.64 V across a transistor at tt, ss_cold and ff_hot, against the 1.98 V of the top of the supply range. The arm delay (xad1, xad2) and the reset window (xd1 to xd3) were inverters of 0.42 um devices 2 to 8 um long, switched by fast edges. The channel charge of the long device that turned off was dumped into an output that only the other long device drove and only the next long gate loaded: armd1 went to -0.66 V and to vdd + 0.49 V, rd1 to -0.59 and vdd + 0.40 V at ff_hot, each for 1 to 4 ns. The mirror's stack nodes were kicked in the same way by the fast ka and rsth edges: rmid to vdd + 0.34 V and kmid to vdd + 0.25 V.

Fix: each delay is now one current-limited stage whose input switches only a short pair at its output. The long devices (0.42/4 um PMOS, 0.42/8 um NMOS) have their gates on the rails and set the current, and gate capacitors of their own (one 1.3/2 um NMOS and PMOS for the window, two 1.6/2 um of each for the arm delay) set the time, followed by short inverters. As drawn, the window lasts 15.2, 25.5 and 11.1 ns and the arm delay 29.5, 46.3 and 22.1 ns at tt, ss_cold and ff_hot, against 15.7, 22.8 and 12.2 ns and 29.7, 44.7 and 21.9 ns before (extracted latch alone, inputs from the kit's buf_1, 30 fF on ka and 26 fF on rsth). ka and rsth are driven through an always-on pair of 0.42/2 um NMOS and 0.42/1 um PMOS, which gives them edges of a few ns, so that the keep-alive and reset stacks and the pull-up of x bleed their channel charge to the rails as they switch. In the NOR gates whose stack node floated at vdd as its outer device turned off (window, armsetg, rsth, pkset), the input that switches while the other holds the stack off now drives the inner device. The largest voltage became 1.96 and 1.86 V at tt and ss_cold (rows device_voltage).

Trials on the latch's schematic, not landed: current-limited drivers in place of the pair on ka and rsth left ka 0.15 V above vdd at tt, kicked by the input edge into a weakly held output, and the extra stack node of the limited NOR went 0.38 V past vdd.

At ff_hot the supply is 1.98 V, so the row device_voltage_ff_hot allows no node past a rail at all. Three attempts on the drawn channel:

#. The fix above: 2.146 V, from 2.642 V.
#. xiset's inputs exchanged, so that rise drives the device at vss: 2.143 V. The stack node's dip only moved from stop's edge to rise's.
#. An always-on pair and gate capacitors of 1.3/2 um on the latch's stop and rise inputs: 2.146 V, with 156 transistors over the limit against 148. The filtered nodes were kicked through their wiring by the reset edges. Left out.

After the second attempt, which landed, 148 of the channel's 561 transistors exceed 1.98 V at ff_hot, 20 of them by more than 70 mV. The largest excursions are the latch's NAND stack nodes (xiwin -0.16 V as the window closes, xiset -0.15 V), the logic outputs' overshoot on their inputs' edges (armfall 0.12 V, armsetg 0.09 V), kmid (0.10 V while it floats between xkl turning off and xka turning on), the comparator's stop output (-0.05 V) and the core's selector drivers (trkd -0.07 V). Each is a fast edge coupled through a gate's capacitance into a node held by a device that is turning off. Slower edges shrink it but cannot make it zero, so the row stays in signoff/pending with its best figure, 2.143 V.
