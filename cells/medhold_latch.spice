.subckt medhold_latch vdd vss rise stop reset gate pk ka rsth

* input decode
xistop vdd vss stop stopb medhold_latch_inv
xiset vdd vss rise stopb armrise medhold_latch_nand2

* delayed reset, a window of a few ns after reset falls
* long inverters set the window; it only has to outlast the arm latch's own delay
xd1 vdd vss reset rd1 medhold_latch_invslow
xd2 vdd vss rd1 rd2 medhold_latch_invslow
xd3 vdd vss rd2 rd3 medhold_latch_invslow
xwin vdd vss reset rd3 window medhold_latch_nor2
xiwin vdd vss stop window armfall medhold_latch_nand2
xarms vdd vss armrise armfall armset medhold_latch_nand2
xiarms vdd vss armset armsetb medhold_latch_inv
xarmg vdd vss armsetb reset armsetg medhold_latch_nor2

* arm latch, reset dominant
xarm1 vdd vss reset armb arm medhold_latch_nor2
xarm2 vdd vss armsetg arm armb medhold_latch_nor2

* peak latch, set by stop while armed
* arm reaches the set gate 25 ns late: when rise arms it just as stop falls, stop is low by then
xad1 vdd vss armb armd1 medhold_latch_invlong
xad2 vdd vss armd1 armdb medhold_latch_invlong
xpks vdd vss stopb armdb reset pkset medhold_latch_nor3
xpk1 vdd vss reset pkb pkq medhold_latch_nor2
xpk2 vdd vss pkset pkq pkb medhold_latch_nor2

* outputs
xopk vdd vss pkb pk medhold_latch_invbig
xoka vdd vss pkq ka medhold_latch_invbig
xires vdd vss reset resetb medhold_latch_inv
xrst vdd vss resetb gate rsth medhold_latch_nor2

.ends

.subckt medhold_latch_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends

* pk drives the sequencer's input cell, ka the keep-alive and pull-up gates
.subckt medhold_latch_invbig vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends

.subckt medhold_latch_invslow vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends

.subckt medhold_latch_invlong vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends

.subckt medhold_latch_nand2 vdd vss a b y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.86 pd=1.86
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.86 pd=1.86
.ends

.subckt medhold_latch_nor2 vdd vss a b y
xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xpb y b p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends

.subckt medhold_latch_nor3 vdd vss a b c y
xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xpb p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xpc y c p2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends
