medhold shift of a held 300 mV when a 700 mV pulse arrives 5 us into the hold

.include bench/stimulus.inc
.include cells/medhold.spice

* transient settings, tightened by relscale and stepscale for the convergence check
* at reltol 1e-3 with 20 ns steps the arm latch once flipped on a stop edge with its set
* input low, so hold decisions are simulated at 1e-4 and 5 ns (doc/convergence.rst)
.param relscale=1 stepscale=1
.csparam reltol={1e-4*relscale} tmax={5n*stepscale}

vsup vdd 0 pwl(0 0 2u {vdd})
vrst rst_n_source 0 pwl(0 0 3u 0 3.005u {vdd})
rrst rst_n_source rst_n 1k
iib vdd ibias dc 2u
iib_ref vdd ibias_ref dc 2u

* the second pulse starts 5 us after the hold's first edge
bshaper vsh 0 v = 0.5 + 0.3*crrc4(time-10u) + 0.7*crrc4(time-17.5u)
rsh vsh vin 1k
xdut vdd 0 vin vout ibias gate reset pk stop medhold
cadc vout 0 1p
xlogic vdd 0 rst_n pk stop gate reset hold medhold_logic

* reference channel on the same sequencer, without the second pulse
* only one sequencer can run in an ngspice process, so both channels share it
bshaper_ref vsh_ref 0 v = 0.5 + 0.3*crrc4(time-10u)
rsh_ref vsh_ref vin_ref 1k
xref vdd 0 vin_ref vout_ref ibias_ref gate reset pk_ref stop_ref medhold
cadc_ref vout_ref 0 1p
xpk_ref_load pk_ref 0 0 vdd vdd pk_ref_buffered sky130_fd_sc_hd__buf_1
xstop_ref_load stop_ref 0 0 vdd vdd stop_ref_buffered sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save vout vout_ref hold
option reltol=$&reltol
tran 2n 22u 0 $&tmax
meas tran hold_rise when v(hold)=0.8 rise=1
meas tran hold_late find v(hold) at=21.8u
meas tran held find v(vout) at=21.8u
meas tran held_ref find v(vout_ref) at=21.8u
if hold_rise > 12u & hold_rise < 14u & hold_late > 1.0
  let shift_mv = abs(held - held_ref)*1e3
  let shift_signed_mv = (held - held_ref)*1e3
  print shift_mv shift_signed_mv
else
  echo pileup: the 300 mV hold is not where the deck expects it
end
.endc
.end
