.subckt medhold_core vdd vss vin vfb trk ka rsth hold x ibg ibk

xgate vdd vss vin vfb trk x ibg medhold_gate
xmirror vdd vss x hold ka rsth ibk medhold_mirror

* hold capacitor, one 1000 um2 plate for 2.0 pf
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends
