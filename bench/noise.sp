medhold holds and peak flags from baseline noise, 200 us of TRACK from power-up, then 200 us more with the channel's own noise added

.include bench/stimulus.inc
.include cells/medhold.spice

vsup vdd 0 pwl(0 0 2u {vdd})
vrst rst_n_source 0 pwl(0 0 3u 0 3.005u {vdd})
rrst rst_n_source rst_n 1k
iib vdd ibias dc 2u

* shaper baseline and its seeded noise, behind its 1 kohm output
* from 215 us the file also carries white noise at the channel's own input-referred density,
* which the loop sees as it sees the buffer's own noise at vfb
* ngspice stops on a missing noise file but reads an empty or cut one as a flat line,
* so the applied noise is checked before any count is printed
anoise %v([noise]) shaper_noise
.model shaper_noise filesource(file="$ROOT/build/noise/noise.pwl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
bshaper vsh 0 v = 0.5 + v(noise)
rsh vsh vin 1k

xdut vdd 0 vin vout ibias gate reset pk stop medhold
cadc vout 0 1p
xlogic vdd 0 rst_n pk stop gate reset hold medhold_logic

.csparam half = {vdd/2}
.csparam noise_nominal = 0.3m

* transient settings, tightened by relscale and stepscale for the convergence check
* at reltol 1e-3 with 20 ns steps the arm latch once flipped on a stop edge with its set
* input low, so reltol is 1e-4 here too (doc/convergence.rst)
.param relscale=1 stepscale=1
.csparam reltol={1e-4*relscale} tmax={4n*stepscale}

.control
set num_threads=1
save v(vsh) v(hold) v(pk) v(reset) v(stop) v(xdut.rise) v(xdut.xlatch.pkset)

* a step longer than the logic's edges once let newton settle the peak latch in its other state
* with both of its inputs low, so the step is held to a few times the edges' own length
option reltol=$&reltol
tran 2n 417u 0 $&tmax

* start of TRACK after the power-up reset
let t_track = -1
meas tran t_track when v(reset)=$&half fall=1
if t_track < 5u | t_track > 10u
  echo Error: noise: no TRACK between 5 and 10 us
  quit 1
end
let t_end = t_track + 200u
let t_device = 215u
let t_device_end = 415u

* applied noise, in four windows
let applied = v(vsh) - 0.5
let bad_windows = 0
let window = 0
while window < 4
  let window_start = t_track + window*50u
  let window_stop = window_start + 50u
  let window_rms = -1
  meas tran window_rms rms applied from=$&window_start to=$&window_stop
  if window_rms < 0.5*noise_nominal | window_rms > 1.5*noise_nominal
    let bad_windows = bad_windows + 1
  end
  let window = window + 1
end
let noise_rms = -1
meas tran noise_rms rms applied from=$&t_track to=$&t_end
if noise_rms <= 0
  echo Error: noise: no rms of the applied noise
  quit 1
end
let noise_rms_mv = noise_rms*1e3
echo noise_rms_mv = $&noise_rms_mv
if bad_windows > 0
  echo Error: noise: the applied noise is off its 0.3 mV rms in $&bad_windows of 4 windows
  quit 1
end

* rising edges of hold, pk, reset and the comparator outputs
let points = length(time)
let edge_time = time[1,points - 1]
let hold_high = v(hold) gt half
let pk_high = v(pk) gt half
let reset_high = v(reset) gt half
let stop_high = v(stop) gt half
let rise_high = v(xdut.rise) gt half
let hold_up = hold_high[1,points - 1] gt hold_high[0,points - 2]
let pk_up = pk_high[1,points - 1] gt pk_high[0,points - 2]
let reset_up = reset_high[1,points - 1] gt reset_high[0,points - 2]
let stop_up = stop_high[1,points - 1] gt stop_high[0,points - 2]
let rise_up = rise_high[1,points - 1] gt rise_high[0,points - 2]
let set_high = v(xdut.xlatch.pkset) gt half
let set_up = set_high[1,points - 1] gt set_high[0,points - 2]

* every pk must come from the peak latch's set input
let after_track = edge_time gt t_track
let pk_all = floor(mean(pk_up and after_track)*(points - 1) + 0.5)
let set_all = floor(mean(set_up and after_track)*(points - 1) + 0.5)
if pk_all > set_all
  echo Error: noise: $&pk_all pk edges against $&set_all of the latch's set input, a numerical fault
  quit 1
end

* counts over the 200 us of shaper noise
let inside = (edge_time gt t_track) and (edge_time lt t_end)
let holds = floor(mean(hold_up and inside)*(points - 1) + 0.5)
let pk_edges = floor(mean(pk_up and inside)*(points - 1) + 0.5)
let resets = floor(mean(reset_up and inside)*(points - 1) + 0.5)
let stop_edges = floor(mean(stop_up and inside)*(points - 1) + 0.5)
let rise_edges = floor(mean(rise_up and inside)*(points - 1) + 0.5)
echo holds = $&holds
echo pk_edges = $&pk_edges
echo resets = $&resets
echo stop_edges = $&stop_edges
echo rise_edges = $&rise_edges

* the same counts with the channel's own noise added
let device_rms = -1
meas tran device_rms rms applied from=$&t_device to=$&t_device_end
if device_rms <= noise_rms
  echo Error: noise: no added noise after 215 us
  quit 1
end
let device_rms_mv = device_rms*1e3
echo device_rms_mv = $&device_rms_mv
let inside = (edge_time gt t_device) and (edge_time lt t_device_end)
let holds_device = floor(mean(hold_up and inside)*(points - 1) + 0.5)
let pk_edges_device = floor(mean(pk_up and inside)*(points - 1) + 0.5)
let resets_device = floor(mean(reset_up and inside)*(points - 1) + 0.5)
let stop_edges_device = floor(mean(stop_up and inside)*(points - 1) + 0.5)
let rise_edges_device = floor(mean(rise_up and inside)*(points - 1) + 0.5)
echo holds_device = $&holds_device
echo pk_edges_device = $&pk_edges_device
echo resets_device = $&resets_device
echo stop_edges_device = $&stop_edges_device
echo rise_edges_device = $&rise_edges_device
.endc
.end
