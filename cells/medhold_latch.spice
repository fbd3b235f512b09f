.subckt medhold_latch vdd vss rise stop reset gate pk ka rsth

* input decode
xistop vdd vss stop stopb medhold_latch_inv
xiset vdd vss stopb rise armrise medhold_latch_nand2

* delayed reset, a window of a few ns after reset falls
* it only has to outlast the arm latch's own delay
xd1 vdd vss reset rd1 medhold_latch_delay
xd2 vdd vss rd1 rd2 medhold_latch_inv
xd3 vdd vss rd2 rd3 medhold_latch_inv
xwin vdd vss rd3 reset window medhold_latch_nor2
xiwin vdd vss stop window armfall medhold_latch_nand2
xarms vdd vss armrise armfall armset medhold_latch_nand2
xiarms vdd vss armset armsetb medhold_latch_inv
xarmg vdd vss reset armsetb armsetg medhold_latch_nor2

* arm latch, reset dominant
xarm1 vdd vss reset armb arm medhold_latch_nor2
xarm2 vdd vss armsetg arm armb medhold_latch_nor2

* peak latch, set by stop while armed
* arm reaches the set gate about 30 ns late: when rise arms it just as stop falls, stop is low by then
xad1 vdd vss armb armd1 medhold_latch_delaylong
xad2 vdd vss armd1 armdb medhold_latch_inv
xpks vdd vss reset armdb stopb pkset medhold_latch_nor3
xpk1 vdd vss reset pkb pkq medhold_latch_nor2
xpk2 vdd vss pkset pkq pkb medhold_latch_nor2

* outputs
xopk vdd vss pkb pk medhold_latch_invbig
xoka vdd vss pkq kad medhold_latch_inv
xska vdd vss kad ka medhold_latch_slew
xires vdd vss reset resetb medhold_latch_inv
xrst vdd vss gate resetb rstd medhold_latch_nor2
xsrst vdd vss rstd rsth medhold_latch_slew

.ends

.subckt medhold_latch_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends

* pk drives the sequencer's input cell
.subckt medhold_latch_invbig vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends

* the input switches only the short pair at the output. The long pair, gates on the rails,
* sets the current and the gate capacitors set the time, so that no switched long channel
* dumps its charge into a lightly loaded output (failure note latch_delay_overstress)
* the window lasts about 15 ns at tt as drawn
.subckt medhold_latch_delay vdd vss a y
xps y a ps vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpl ps vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xns y a ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnl ns vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcn vss y vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 as=0.38 ad=0.38 ps=3.18 pd=3.18
xcp vdd y vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=2 as=0.38 ad=0.38 ps=3.18 pd=3.18
.ends

* about 30 ns at tt as drawn
.subckt medhold_latch_delaylong vdd vss a y
xps y a ps vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpl ps vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xns y a ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnl ns vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcn0 vss y vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 as=0.46 ad=0.46 ps=3.78 pd=3.78
xcn1 vss y vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 as=0.46 ad=0.46 ps=3.78 pd=3.78
xcp0 vdd y vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=2 as=0.46 ad=0.46 ps=3.78 pd=3.78
xcp1 vdd y vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=2 as=0.46 ad=0.46 ps=3.78 pd=3.78
.ends

* series resistance of ka and rsth, gates on the rails: edges of a few ns into about 30 fF,
* over which the keep-alive and reset stacks and the pull-up of x bleed their channel charge
.subckt medhold_latch_slew vdd vss a y
xn a vdd y vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xp a vss y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends

.subckt medhold_latch_nand2 vdd vss a b y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.86 pd=1.86
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.86 pd=1.86
.ends

* a drives the device at vdd. An input that switches while the other one holds the stack off
* goes on b, or the stack node floats at vdd and the outer device's charge lifts it past the rail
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
