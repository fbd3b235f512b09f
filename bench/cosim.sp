medhold sequencer through d_cosim, pk and stop from sources

.include bench/stimulus.inc

vsup vdd 0 pwl(0 0 2u {vdd})
vrst rst_n_source 0 pwl(0 0 3u 0 3.005u {vdd})
rrst rst_n_source rst_n 1k

* pk: after 30 clocks of TRACK, after 7 clocks, then in tester mode
vpk pk_source 0 pwl(0 0 10u 0 10.005u {vdd} 12u {vdd} 12.005u 0
+ 25u 0 25.005u {vdd} 25.6u {vdd} 25.605u 0
+ 47u 0 47.005u {vdd} 49u {vdd} 49.005u 0)
rpk pk_source pk 1k

* stop held high from 7 clocks into TRACK
vstop stop_source 0 pwl(0 0 30u 0 30.005u {vdd} 40.6u {vdd} 40.605u 0)
rstop stop_source stop 1k

vtest test_source 0 pwl(0 0 45u 0 45.005u {vdd})
rtest test_source test 1k

* count 300 gives a 300-clock tester hold only if count15 leads the d_cosim input vector
xlogic vdd 0 rst_n pk stop test gate reset hold medhold_logic_test_pin count=300

.csparam half = {vdd/2}
.csparam period = 100n

.control
set num_threads=1
save v(gate) v(reset) v(hold) v(pk) v(stop)
tran 1n 78u 0 10n

* normal hold, then CLEAR and SETTLE after it
let t_first_track = -1
let t_first_pk = -1
let t_hold_rise = -1
let t_hold_fall = -1
let t_clear = -1
let t_settle = -1
let t_track = -1
meas tran t_first_track when v(reset)=$&half fall=1
meas tran t_first_pk when v(pk)=$&half rise=1
meas tran t_hold_rise when v(hold)=$&half rise=1
meas tran t_hold_fall when v(hold)=$&half fall=1
meas tran t_clear when v(reset)=$&half rise=1 td=15u
meas tran t_settle when v(gate)=$&half rise=1 td=15u
meas tran t_track when v(reset)=$&half fall=1 td=15u
if t_first_track > 0 & t_first_pk > t_first_track
  let hold_pk_clk = (t_first_pk - t_first_track) / period
  echo "hold_pk_clk = $&hold_pk_clk"
end
if t_hold_rise > 0 & t_hold_fall > t_hold_rise
  let hold_clk = (t_hold_fall - t_hold_rise) / period
  echo "hold_clk = $&hold_clk"
end
if t_clear > 0 & t_settle > t_clear
  let clear_clk = (t_settle - t_clear) / period
  echo "clear_clk = $&clear_clk"
end
if t_settle > 0 & t_track > t_settle
  let settle_clk = (t_track - t_settle) / period
  echo "settle_clk = $&settle_clk"
end

* early pk: no hold, back to CLEAR
let t_pk = -1
let t_discard = -1
meas tran t_pk when v(pk)=$&half rise=1 td=24u
meas tran t_discard when v(reset)=$&half rise=1 td=24u
if t_track > 0 & t_pk > t_track
  let discard_pk_clk = (t_pk - t_track) / period
  echo "discard_pk_clk = $&discard_pk_clk"
end
if t_pk > 0 & t_discard > t_pk
  let discard_clear_clk = (t_discard - t_pk) / period
  echo "discard_clear_clk = $&discard_clear_clk"
end
let held = v(hold) gt half
let window = (time gt 24u) and (time lt 44u)
let points = length(held)
let rises = (held[1,points - 1] gt held[0,points - 2]) and window[1,points - 1]
let discard_holds = mean(rises) * (points - 1)
echo "discard_holds = $&discard_holds"

* stop high in TRACK, two clocks of it in the synchroniser
let t_stop = -1
let t_timeout = -1
meas tran t_stop when v(stop)=$&half rise=1
meas tran t_timeout when v(reset)=$&half rise=1 td=29.5u
if t_stop > 0 & t_timeout > t_stop
  let timeout_clk = (t_timeout - t_stop) / period
  echo "timeout_clk = $&timeout_clk"
end

* tester hold, count 300
let t_test_rise = -1
let t_test_fall = -1
meas tran t_test_rise when v(hold)=$&half rise=1 td=45u
meas tran t_test_fall when v(hold)=$&half fall=1 td=45u
if t_test_rise > 0 & t_test_fall > t_test_rise
  let test_hold_clk = (t_test_fall - t_test_rise) / period
  echo "test_hold_clk = $&test_hold_clk"
end
.endc

.end
