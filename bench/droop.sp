medhold droop holding a pulse's peak in tester mode, 700 mV unless level is given

.include bench/stimulus.inc
.include cells/medhold.spice

* the held node moves by microvolts over the window
* ngspice's default gmin of 1e-12 S on each junction of hold would draw about 1.8 pA at 1.2 V
.options vntol=1e-8 abstol=1e-14 gmin=1e-18
* transient settings, tightened by relscale and stepscale for the convergence check
* 5 ns steps as in every bench whose latch decides a hold
.param relscale=1 stepscale=1
.csparam reltol={1e-5*relscale} tmax={5n*stepscale}

vsup vdd 0 pwl(0 0 2u {vdd})
vrst rst_n_source 0 pwl(0 0 3u 0 3.005u {vdd})
rrst rst_n_source rst_n 1k
iib vdd ibias dc 2u

* a 10 us window resolves about 1 uV/us; the droop map takes 100 us for 0.1 uV/us
.param level=0.7 window=10u
.csparam level={level} window={window} window_end={20u+window} run_end={22u+window}
bshaper vsh 0 v = 0.5 + level*crrc4(time-10u)
rsh vsh vin 1k

xdut vdd 0 vin vout ibias gate reset pk stop medhold
cadc vout 0 1p
xlogic vdd 0 rst_n pk stop gate reset hold medhold_logic test=1 count=1500

.control
set num_threads=1
save vout hold
option reltol=$&reltol
tran 2n $&run_end 0 $&tmax
let hold_min = -1
let v_start = -1
let v_end = -1
meas tran hold_min min v(hold) from=15u to=$&run_end
meas tran v_start find v(vout) at=20u
meas tran v_end find v(vout) at=$&window_end
if hold_min > 0.4 + level & v_start > 0 & v_end > 0
  let droop_uv_us = abs(v_end - v_start)/window
  let droop_signed_uv_us = (v_end - v_start)/window
  print droop_uv_us droop_signed_uv_us
else
  echo droop: no hold across the window
end
.endc
.end
