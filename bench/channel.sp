medhold channel holding one 300 mV pulse, gate and reset from kit buffers

.include bench/stimulus.inc
.include cells/medhold.spice

* the arm and peak latches decide here, so the steps stay at 5 ns or less
.csparam reltol=1e-4 tmax=5n

vsup vdd 0 pwl(0 0 2u {vdd})
iib vdd ibias dc 2u

* clear, settle with gate high, then track from 6 us
vgate gate_drive 0 pwl(0 0 4u 0 4.005u {vdd} 13.5u {vdd} 13.505u 0)
vreset reset_drive 0 pwl(0 0 2u {vdd} 6u {vdd} 6.005u 0)
xgate_driver gate_drive 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2
xreset_driver reset_drive 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2

* shaper behind its 1 kohm output, peaking at 12 us
bshaper vsh 0 v = 0.5 + 0.3*crrc4(time-10u)
rsh vsh vin 1k

xdut vdd 0 vin vout ibias gate reset pk stop medhold

* adc and synchroniser loads
cadc vout 0 1p
xpk_load pk 0 0 vdd vdd pk_buffered sky130_fd_sc_hd__buf_1
xstop_load stop 0 0 vdd vdd stop_buffered sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save vsh vout pk gate
option reltol=$&reltol
tran 2n 17u 0 $&tmax

let peak = -1
let held = -1
let pk_level = -1
let gate_level = -1
meas tran peak max v(vsh) from=10u to=14u
meas tran held avg v(vout) from=15.5u to=16.5u
meas tran pk_level find v(pk) at=16.5u
meas tran gate_level find v(gate) at=16.5u

* gate must be low, or vout still tracks vin and the error means nothing
if peak > 0.7 & held > 0 & pk_level > -0.5 & gate_level > -0.5 & gate_level < 0.2
  let held_err_mv = 1000*(held - peak)
  echo "held_err_mv = $&held_err_mv"
  if pk_level > 0.81
    echo "pk_set = 1"
  else
    echo "pk_set = 0"
  end
else
  echo channel: no hold to measure
end
.endc
.end
