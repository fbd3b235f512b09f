medhold_bias output currents against their ratios, each output into a load like its own
.include cells/medhold_bias.spice

vdd vdd 0 {vdd}
vss vss 0 0

* reference current
iref vdd ibias 2u

* loads as in the channel, each through an ammeter
* ibg: the gate's pmos diode, ibb: the buffer's lvt diode, ibc: the comparator's five diode units
* ibk: the mirror's fourteen nmos diode units
vmg vdd ag 0
xlg ibg ibg ag ag sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vmb vdd ab 0
xlb ibb ibb ab ab sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
vmc vdd ac 0
xlc ibc ibc ac ac sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=5
vmk kk vss 0
xlk ibk ibk kk vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=14

xbias vdd vss ibias ibg ibb ibc ibk medhold_bias

.control
set num_threads=1
op
let ig = i(vmg)
let ib = i(vmb)
let ic = i(vmc)
let ik = i(vmk)
let err_g = 100*(ig/2u - 1)
let err_b = 100*(ib/2u - 1)
let err_c = 100*(ic/1u - 1)
let err_k = 100*(ik/20n - 1)
echo "ibg_err_pct = $&err_g"
echo "ibb_err_pct = $&err_b"
echo "ibc_err_pct = $&err_c"
echo "ibk_err_pct = $&err_k"
let errs = vector(4)
let errs[0] = abs(err_g)
let errs[1] = abs(err_b)
let errs[2] = abs(err_c)
let errs[3] = abs(err_k)
let worst = vecmax(errs)
echo "ratio_error_pct = $&worst"
.endc
.end
