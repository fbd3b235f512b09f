* a pair whose second stage is a device the measurement does not know
.subckt pair a y vdd vss
xfirst vdd vss a mid inv
xn2 y mid vss vss nokit_nfet w=0.42 l=0.15
.ends

.subckt inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
