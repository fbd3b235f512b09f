.subckt medhold_gate vdd vss vin vfb trk x ibg

* input selector: vsel follows vin while trk is high, sits at vss while it is low
* lvt pass devices: standard ones are both nearly off near 0.85 v at 1.62 v, slow and cold,
* where they put a pole near 2 mhz into gm; these stay under 7 kohm over 0.5 to 1.2 v
xtn vin trkd vsel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtp vin trkb vsel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* weak pull-down: it overlaps the pass devices on every edge, and its current then flows
* from the shaper; vsel falls in 0.1 to 0.5 us at the start of a hold, which nothing awaits
xtz vsel trkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

* slow drivers for the pass devices
* the pass devices' channel charge leaves through the shaper's 1 kohm: edges of a few ns
* instead of the sequencer's 0.1 ns keep the kick on vin near 10 mv as trk falls
xin trkb trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xip trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdn trkd trkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdp trkd trkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bias: medhold_bias sinks 2 ua from this pmos diode
* 2/2 units: vov 0.25 v keeps the tail ratio accurate and leaves 0.5 v for the tail's vsd
xpb0 ibg ibg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* tail, eleven units for 22 ua, steered between the pairs
* sets the loop's unity gain near 1.2 mhz at tt; more lowers the margin when cold,
* less costs the 700 mv pedestal at ss_cold
xpt00 sp ibg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt01 sp ibg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt02 sp ibg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt03 sp ibg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt04 sp ibg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt05 sp ibg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt06 sp ibg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt07 sp ibg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt08 sp ibg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt09 sp ibg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt10 sp ibg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascode reference: one unit (2 ua) into a long nmos diode
xpr0 vref ibg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnr0 vref vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* steering reference, one standard-vt pmos drop below vdd: it follows the pmos pair's own
* headroom, so the tail moves before its source runs out at 1.62 v, slow and cold
* 26/0.5 at 2 ua is the pair's density; vsteer is about 1.05 v at tt and 0.7 v at ss_cold
xsd vsteer vsteer vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.5 as=7.54 ad=7.54 ps=52.6 pd=52.6
xsn vsteer vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pmos pair, lvt: 170/0.5 for the most gm per ua that the input's 1 kohm allows;
* l = 0.5, as at 0.35 the drain conductance took half the signal at d1
xpa da vsel sp vdd sky130_fd_pr__pfet_01v8_lvt w=170 l=0.5 as=49.3 ad=49.3 ps=340.6 pd=340.6
xpb d1 vfb sp vdd sky130_fd_pr__pfet_01v8_lvt w=170 l=0.5 as=49.3 ad=49.3 ps=340.6 pd=340.6

* steering device: twice a pair device, so half the tail moves when vsel = vfb = vsteer
xps ns vsteer sp vdd sky130_fd_pr__pfet_01v8_lvt w=340 l=0.5 as=98.6 ad=98.6 ps=680.6 pd=680.6

* steered current into the nmos tail at 5:4, 4/1 units: the nmos pair has more gm per ua,
* and 4:5 keeps gm at the top of the range above its value at 0.5 v for the 700 mv peak
xnt0 ns ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnt1 ns ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnt2 ns ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnt3 ns ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnt4 ns ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnt5 sn ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnt6 sn ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnt7 sn ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnt8 sn ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* nmos pair, lvt: 40/0.5 keeps 10 ua near weak inversion
xna d2 vsel sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.6 pd=80.6
xnb pb vfb sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.6 pd=80.6

* nmos pair's difference at d2: ina pulled, inb pushed back by a 1:1 pmos mirror,
* plus a standing i0 of about 2.7 ua pulled by four nmos copies of the reference below,
* so d2 and d1 stay low-impedance at rest
* lvt 4/1: low vsg keeps the pair's drains above sn at 1.2 v in, with little gate area on d2
xmb0 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb1 d2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* i0 reference: three 1/4 pmos units (about 1.9 ua) into three 1/4 nmos diodes
* three rather than one cut the reference's noise in i0 by 40 percent
xpi0 vi ibg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpi1 vi ibg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpi2 vi ibg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xni0 vi vi vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xni1 vi vi vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xni2 vi vi vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnk00 d2 vi vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnk01 d2 vi vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnk02 d2 vi vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnk03 d2 vi vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmd0 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* d2 copied 1:1 into d1
xmd1 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pmos pair's difference at d1: ipb pushed, ipa pulled by a 1:1 nmos mirror
* lvt 16/1: the pair's drains sit 0.45 v below sp at 0.5 v in, where a standard diode left 0.2 v
xfa0 da da vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.6 pd=32.6
xfa1 d1 da vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.6 pd=32.6

* d1 = i0 + ipb - ipa + ina - inb, rectified; mirrored 1:1 through a low-voltage cascode into x
* lvt 4/0.5, small for a fast pole at d1 now that i0 is low; the 4/0.5 cascodes on vref hold
* both mirror drains at one voltage and keep x light
xo10 c0 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xo11 d1 vref c0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xo12 c1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xc1 x vref c1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* i0 returned to x by four long pmos units like the ones that set it, so the sink into x
* is the pairs' difference alone; a larger i0 put the units out of saturation at 85 c,
* where x rests less than 0.3 v below vdd, and their conductance took the loop's gain
* the stacked pair adds half a unit against the gate's imbalance at rest, about +0.3 ua at tt
xpx00 x ibg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpx01 x ibg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpx02 x ibg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpx03 x ibg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpx04 x ibg xt vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpx05 xt ibg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58


.ends
