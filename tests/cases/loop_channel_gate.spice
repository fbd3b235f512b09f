* loop_channel test case: a gate whose feedback port vfb drives one pfet and one nfet
.subckt medhold_gate vdd vss vin vfb trk x ibg
xpa da vin sp vdd sky130_fd_pr__pfet_01v8_lvt w=170 l=0.5
xpb d1 vfb sp vdd sky130_fd_pr__pfet_01v8_lvt w=170 l=0.5
xna d2 vin sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5
xnb pb vfb sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5
.ends
