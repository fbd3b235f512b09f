medhold input selector's disturbance of the shaper output

.include cells/medhold.spice

vsup vdd 0 pwl(0 0 1u {vdd})
iib vdd ibias dc 2u

* shaper output at rest behind its 1 kohm
vlevel vsh 0 dc 0.5
rsh vsh vin 1k

* gate and reset from the sequencer's output drivers
vgate gate_drive 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 7u 0 7.001u {vdd})
vreset reset_drive 0 dc 0
xgate_driver gate_drive 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2
xreset_driver reset_drive 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2

xdut vdd 0 vin vout ibias gate reset pk stop medhold
cadc vout 0 1p
xpk_load pk 0 0 vdd vdd pk_buffered sky130_fd_sc_hd__buf_1
xstop_load stop 0 0 vdd vdd stop_buffered sky130_fd_sc_hd__buf_1

.control
set num_threads=1
option reltol=1e-4
save vin gate xdut.xcore.xgate.vsel xdut.xcore.xgate.trkb
let kick_worst = 0
let dip_worst = 0
foreach level 0.5 0.85 1.2
  alter vlevel dc = $level
  tran 0.1n 8u 0 2n
  let rest = $level
  meas tran fall_low min v(vin) from=5u to=6u
  meas tran fall_high max v(vin) from=5u to=6u
  meas tran rise_low min v(vin) from=7u to=8u
  let kick = max(abs(fall_low - rest), abs(fall_high - rest))*1000
  let dip = (rest - rise_low)*1000
  echo level $level kick_mv $&kick dip_mv $&dip fall_low $&fall_low fall_high $&fall_high
  if kick > kick_worst
    let kick_worst = kick
  end
  if dip > dip_worst
    let dip_worst = dip
  end
end
print kick_worst dip_worst
.endc
.end
