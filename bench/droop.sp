medhold droop holding a pulse's peak in tester mode, 700 mV unless level is given

.include bench/stimulus.inc
.include cells/medhold.spice

* the held node moves by microvolts over the window
* ngspice's default gmin of 1e-12 S on each junction of hold would draw about 1.8 pA at 1.2 V
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 gmin=1e-18

vsup vdd 0 pwl(0 0 2u {vdd})
vrst rst_n_source 0 pwl(0 0 3u 0 3.005u {vdd})
rrst rst_n_source rst_n 1k
iib vdd ibias dc 2u

.param level=0.7
.csparam level={level}
bshaper vsh 0 v = 0.5 + level*crrc4(time-10u)
rsh vsh vin 1k

xdut vdd 0 vin vout ibias gate reset pk stop medhold
cadc vout 0 1p
xlogic vdd 0 rst_n pk stop gate reset hold medhold_logic test=1 count=1500

.control
set num_threads=1
save vout hold
tran 2n 122u 0 20n
meas tran hold_min min v(hold) from=15u to=122u
meas tran v_start find v(vout) at=20u
meas tran v_end find v(vout) at=120u
if hold_min > 0.4 + level
  let droop_uv_us = abs(v_end - v_start)*1e6/100
  let droop_signed_uv_us = (v_end - v_start)*1e6/100
  print droop_uv_us droop_signed_uv_us
else
  echo droop: hold fell inside the window
end
.endc
.end
