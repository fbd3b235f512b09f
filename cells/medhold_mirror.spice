.subckt medhold_mirror vdd vss x hold ka rsth ibk

* diode m1, ten units
* 1.12/0.35 units keep x at 0.5 v or more at the peak slew current (ss, 1.62 v, -40 c);
* 0.25 um left m2's barrier lowering setting the ratio at rest near 7, least when cold
xm1a x x vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xm1b x x vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xm1c x x vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xm1d x x vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xm1e x x vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xm1f x x vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xm1g x x vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xm1h x x vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xm1i x x vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12
xm1j x x vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.17 ad=0.17 ps=1.12 pd=1.12

* output m2, one unit
* standard vt: an lvt unit leaks 0.1 na into hold at ff, 85 c
xm2 hold x vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.35 as=0.32 ad=0.32 ps=2.82 pd=2.82

* pull-up of x in hold
xpu x ka vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* keep-alive sink, two units on a 20 na reference over 14:1, about 3.5 na
* the resting current k ik sets the mirror pole against the loop's unity gain; 1.6 times the
* earlier 2.2 na lifts the margin at ff, -40 c, 1.98 v by about 3 degrees net of the rise
* pair's load, while more brings the rise threshold so close to rest that its mismatch arms
* the latch at rest at ss_cold (failure note keepalive_arm_threshold_cold)
xnkd00 ibk ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnkd01 ibk ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnkd02 ibk ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnkd03 ibk ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnkd04 ibk ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnkd05 ibk ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnkd06 ibk ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnkd07 ibk ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnkd08 ibk ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnkd09 ibk ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnkd10 ibk ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnkd11 ibk ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnkd12 ibk ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnkd13 ibk ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnk0 kmid ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnk1 kmid ibk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* keep-alive switch, middle node lifted when off
* lifting kmid to vdd leaves the switch at vgs = -vhold, far below its leakage knee
xka hold ka kmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xkl kmid ka vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* reset switch stack, middle node lifted when off
xr1 hold rsth rmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr2 rmid rsth vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrl rmid rsth vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42


.ends
