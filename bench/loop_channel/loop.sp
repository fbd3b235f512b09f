medhold channel hold-loop gain at rest, broken at the gate pair's feedback gates

.include @header@
.include @netlist@
.include @stdcells@

vsup vdd 0 {vdd}
iib vdd ibias dc 2u

* shaper at rest behind its 1 kohm output
vlevel vsh 0 dc 0.5
rsh vsh vin 1k

* gate and reset high from kit buffers: the latch held clear, the keep-alive on
vgate gate_drive 0 {vdd}
vreset reset_drive 0 {vdd}
xgate_driver gate_drive 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2
xreset_driver reset_drive 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2

* vfb is the gate pair's feedback gates, parted from vout and its wiring
xdut vdd 0 vin vout ibias gate reset pk stop vfb medhold_open
vinject vfb vout dc 0 ac 1

* adc and synchroniser loads
cadc vout 0 1p
xpk_load pk 0 0 vdd vdd pk_buffered sky130_fd_sc_hd__buf_1
xstop_load stop 0 0 vdd vdd stop_buffered sky130_fd_sc_hd__buf_1

.control
set num_threads=1
foreach level @levels@
  alter vlevel dc = $level
  let mv = $level*1000
  op
  let vout_mv = 1000*v(vout)
  echo vout_mv_$&mv = $&vout_mv
  ac dec 40 100 1g
  let loopgain = -v(vout)/v(vfb)
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  let ugf = -1
  let phase_ugf = 1000
  meas ac ugf when gain_db=0 cross=last
  meas ac phase_ugf find phase_deg when gain_db=0 cross=last
  let dc_db = gain_db[0]
  echo dc_gain_db_$&mv = $&dc_db
  if ugf > 0 & phase_ugf < 1000
    let pm = 180 + phase_ugf
    let ugf_mhz = ugf/1e6
    echo pm_deg_$&mv = $&pm
    echo ugf_mhz_$&mv = $&ugf_mhz
  else
    echo loop: no unity-gain crossing at $level V
  end
end
.endc
.end
