.subckt medhold_buf vdd vss inp inn out ibb

* bias mirror, 0.5 uA a finger
xmpb ibb ibb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ long, so the ratios hold as the drains move
xmpt tail ibb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 2 uA tail shared by both pairs
xmpr ref ibb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 uA into the steering reference
xmpo out ibb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ 10 uA, sets gm of the output stage and the rising slew

* steering reference
* the standard-vt diode tracks the nmos pair's threshold over the corners, so the pairs
* hand over near 0.56 to 0.68 V, where both still have headroom at 1.62 V
xmnr ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and narrow for a high vgs at 0.4 uA

* pmos pair and tail steering
xmp1 x inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ wide and short for weak inversion, gm near the nmos pair's
xmp2 a inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matched to xmp1
xmps ns ref tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as wide as the pair, so it takes half the tail at inp = ref

* nmos pair and its tail
xmnd ns ns vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide for a low drain voltage
xmnt nt ns vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 3:4 of the steered current evens out the pairs' gm/id
xmn1 dl inp nt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ weak inversion at 0.8 uA
xmn2 dr inn nt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to xmn1

* fold of the nmos pair into the load
xmd1 dl dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small for a high mirror pole
xmd2 dr dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmd1
xmq1 a dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=1 keeps the mirror gain near 1
xmq2 x dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmq1

* load mirror
xml1 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small for a high mirror pole
xml2 x a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xml1

* output stage
xmo out x vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ short to keep x light, second pole near 30 MHz into 1.15 pF

* miller compensation
* the triode nulling device is several times 1/gm of xmo, which puts its zero in the
* left half plane near the loop's unity gain at every corner
xmz x vdd z vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 26 to 44 kohm over the corners
xcc z out sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.30 pF, for 66 degrees or more at every corner

.ends
