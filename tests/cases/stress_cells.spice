* a pair of inverters, the second under a subcircuit of its own
.subckt pair a y vdd vss
xfirst vdd vss a mid inv
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ as=0.24 ad=0.24 ps=2.26 pd=2.26
Xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
cw0 mid vss 1f
xcap y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends

.subckt inv vdd vss a y params: size=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
