medhold device voltages over one 700 mV event cycle, sequencer in the loop

.include bench/stimulus.inc
.include cells/medhold.spice

* the latch decides here, so the steps stay at 5 ns or less
.csparam reltol=1e-4 tmax=5n supply={vdd}

vsup vdd 0 pwl(0 0 2u {vdd})
vrst rst_n_source 0 pwl(0 0 3u 0 3.005u {vdd})
rrst rst_n_source rst_n 1k
iib vdd ibias dc 2u

* clear from 3 us, track from 7 us, hold after the 12 us peak, clear from 22.4 us and settle from 23.4 us
bshaper vsh 0 v = 0.5 + 0.7*crrc4(time-10u)
rsh vsh vin 1k

xdut vdd 0 vin vout ibias gate reset pk stop medhold
cadc vout 0 1p
xlogic vdd 0 rst_n pk stop gate reset hold medhold_logic

.control
set num_threads=1
save all
set filetype=binary
option reltol=$&reltol
tran 1n 26u 0 $&tmax

* the raw file is written only for a whole cycle, so that a run that never held gives no figure
let held = -1
let cleared = -1
let settled = -1
meas tran held find v(hold) at=17u
meas tran cleared find v(reset) at=23u
meas tran settled find v(hold) at=25u
if held > 0.5*supply & cleared > 0.5*supply & settled > -0.5 & settled < 0.5*supply
  write stress.raw
else
  echo stress: no hold and reset in the event cycle
end
.endc
.end
