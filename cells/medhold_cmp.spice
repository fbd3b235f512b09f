.subckt medhold_cmp vdd vss x ibc rise stop

* bias diode and nmos reference, 0.2 ua units
xpd0 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpd1 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpd2 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpd3 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpd4 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpn0 nbias ibc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpn1 nbias ibc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpn2 nbias ibc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpn3 nbias ibc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpn4 nbias ibc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnd0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnd1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnd2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnd3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnd4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* replica current, 0.2 ua over 10:1 into 20 na units
* two-by-two series-parallel pmos units: the same current with four times the area
xpr0a nrep ibc prm vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpr0b prm ibc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpr0c nrep ibc prn vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpr0d prn ibc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnr0 nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnr1 nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnr2 nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnr3 nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnr4 nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnr5 nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnr6 nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnr7 nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnr8 nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnr9 nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* rise reference: eleven m1 units on five 20 na copies, 9.1 na a unit
* m2 carries more per unit than m1 at its larger vds, most at ff, 85 c; with ik at 3.5 na a
* density of 2.5 to 3.4 times rest over the corners keeps the arm slope at 2.2 to 4.8 mv/us, and
* eleven units on five copies keep the reference's own spread below the pair's
xrr1 vrise vrise vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xrr2 vrise vrise vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xrr3 vrise vrise vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xrr4 vrise vrise vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xrr5 vrise vrise vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xrr6 vrise vrise vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xrr7 vrise vrise vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xrr8 vrise vrise vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xrr9 vrise vrise vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xrr10 vrise vrise vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xrr11 vrise vrise vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xrs0 vrise nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrs1 vrise nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrs2 vrise nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrs3 vrise nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrs4 vrise nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* stop reference: four m1 units at a quarter of the resting density
* the sink is seven reference units in series, so it carries a seventh of 20 na
xsr1 vstop vstop vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xsr2 vstop vstop vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xsr3 vstop vstop vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xsr4 vstop vstop vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xss0 vstop nrep ss0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xss1 ss0 nrep ss1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xss2 ss1 nrep ss2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xss3 ss2 nrep ss3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xss4 ss3 nrep ss4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xss5 ss4 nrep ss5 vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xss6 ss5 nrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* comparators, output high when the second input is above the first
* rise pair lvt 4/1 with 4/2 loads, eight and four times the stop stage's areas: the rise
* threshold sits at 2.5 to 3.4 times rest, so the pair's offset counts against (r - 1) ik;
* its gate on x costs about 3 degrees of the loop's margin at ff, -40 c, 1.98 v
xcr vdd vss x vrise nbias risenow medhold_cmp_stage wp=4 lp=1 wl=4 ll=2
* stop pair lvt 1/0.5 with 2/1 loads, small to keep the load on x near 2 ff
xcs vdd vss vstop x nbias stop medhold_cmp_stage wp=1 lp=0.5 wl=2 ll=1

* rise is passed on only after it has lasted about 400 ns
* the loop's own noise drives x past the rise threshold in bursts of a few hundred ns,
* while a 10 mv pulse keeps it there for about 0.8 us at ff_hot and longer elsewhere;
* one 0.2 ua bias unit into 80 ff sets the time, and a low risenow recharges at once
xfp rd risenow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xfn rd risenow rm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xfs rm nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfc rd vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xf1p r1 rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xf1n r1 rd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xf2p r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xf2n r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xf3p rise r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xf3n rise r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends

.subckt medhold_cmp_stage vdd vss ina inb nbias out params: wp=1 lp=0.5 wl=2 ll=1

* input pair, 1 ua tail, lvt, sized by the instance
xna oa ina tail vss sky130_fd_pr__nfet_01v8_lvt w={wp} l={lp} as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}
xnb ob inb tail vss sky130_fd_pr__nfet_01v8_lvt w={wp} l={lp} as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}
* lvt load keeps oa above the tail when x sits 0.4 v below vdd
xpa oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wl} l={ll} as={0.29*wl} ad={0.29*wl} ps={2*wl+0.58} pd={2*wl+0.58}
xpb ob oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wl} l={ll} as={0.29*wl} ad={0.29*wl} ps={2*wl+0.58} pd={2*wl+0.58}
xnt0 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnt1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnt2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnt3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnt4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* second stage, 0.2 ua
xpc o2 ob vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnc o2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output inverters
xpi1 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xni1 o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpi2 out o3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xni2 out o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends
