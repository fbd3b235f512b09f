* loop_channel test case: a flat channel as Magic writes it, the feedback pair in fingers
.subckt medhold vdd vss vin vout ibias gate reset pk stop
X0 xcore_xgate_sp vout xcore_xgate_d1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.87 pd=8.94 as=1.87 ps=8.94 w=85 l=0.5
X1 xcore_xgate_d1 vout xcore_xgate_sp vdd sky130_fd_pr__pfet_01v8_lvt ad=1.87 pd=8.94 as=1.87 ps=8.94 w=85 l=0.5
X2 xcore_xgate_sn vout xcore_xgate_pb vss sky130_fd_pr__nfet_01v8_lvt ad=1.1 pd=5.44 as=1.1 ps=5.44 w=40 l=0.5
X3 xcore_xgate_sp vin xcore_xgate_da vdd sky130_fd_pr__pfet_01v8_lvt ad=1.87 pd=8.94 as=1.87 ps=8.94 w=170 l=0.5
X4 xbuf_tail vout xbuf_a xbuf_tail sky130_fd_pr__pfet_01v8_lvt ad=1.1 pd=5.44 as=1.1 ps=5.44 w=5 l=0.5
X5 xbuf_dr vout xbuf_nt vss sky130_fd_pr__nfet_01v8_lvt ad=0.44 pd=2.44 as=0.44 ps=2.44 w=2 l=1
Cw0 vout vss 2.69779e-14
Cw1 hold vout 5.69511e-15
.ends
