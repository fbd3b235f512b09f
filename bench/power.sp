medhold supply power while tracking and while holding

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

* the channel's own supply, bias source included
vmeter vdd vdd_channel 0
iib vdd_channel ibias dc 2u

* a 300 mV event, then a 700 mV one whose whole cycle, from its start to the next
* track, is averaged: the gate's steered nmos tail draws most near the top of the range
bshaper vsh 0 v = 0.5 + 0.3*crrc4(time-15u) + 0.7*crrc4(time-35u)
rsh vsh vin 1k

xdut vdd_channel 0 vin vout ibias gate reset pk stop medhold
cadc vout 0 1p
xlogic vdd 0 rst_n pk stop gate reset hold medhold_logic

.control
set num_threads=1
save vdd i(vmeter) hold
option reltol=$&reltol
tran 2n 52u 0 $&tmax
let supply = v(vdd)*i(vmeter)
meas tran power_track avg supply from=9u to=14.5u
meas tran power_hold avg supply from=18.5u to=27u
meas tran hold_low max v(hold) from=9u to=14.5u
meas tran hold_high min v(hold) from=18.5u to=27u
meas tran power_event avg supply from=35u to=51u
meas tran event_hold min v(hold) from=38.5u to=47u
meas tran event_track max v(hold) from=51u to=52u
if hold_low < 0.5 & hold_high > 1.0 & event_hold > 1.0 & event_track < 0.5
  let power_track_uw = power_track*1e6
  let power_hold_uw = power_hold*1e6
  let power_event_uw = power_event*1e6
  let power_uw = power_track_uw
  if power_hold_uw > power_uw
    let power_uw = power_hold_uw
  end
  if power_event_uw > power_uw
    let power_uw = power_event_uw
  end
  print power_track_uw power_hold_uw power_event_uw power_uw
else
  echo power: the sequencer was not tracking, holding and tracking again in the windows
end
.endc
.end
