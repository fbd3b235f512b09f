medhold_cmp thresholds and delays on the core's mirror

* transient settings, tightened through the header for the convergence check
.param relscale=1 stepscale=1
.csparam reltol={1e-3*relscale} tmax={2n*stepscale}

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

vdd vdd 0 {vdd}
iib vdd ibias 2u
xbias vdd 0 ibias vdd ibb ibc ibk medhold_bias
rlb vdd ibb 100k

* the gate is left without bias, so the sinks on x alone set the mirror's current;
* the latch is held clear and keeps ka high, as in the channel while it tracks
xcore vdd 0 vin vin gate ka rsth hold x vdd ibk medhold_core
vin vin 0 0.85
vhold hold 0 0.85
xcmp vdd 0 x ibc rise stop medhold_cmp
xlatch vdd 0 rise stop reset gate pk ka rsth medhold_latch
vreset reset 0 {vdd}
vgate gate 0 {vdd}
cwx x 0 2f
cwka ka 0 3f
cwrst rsth 0 3f
cwrise rise 0 2f
cwstop stop 0 2f
cwibc ibc 0 3f
cwibk ibk 0 3f

* sinks on x, in nA: exp(v(logsink)) for the sweep, and a step from v(from) to v(to) at 200 ns
vlog logsink 0 -50
blog x 0 i = 1e-9*exp(v(logsink))
vfrom from 0 0
vto to 0 0
vwave wave 0 pwl(0 0 200n 0 201n 1)
bstep x 0 i = 1e-9*(v(from) + (v(to) - v(from))*v(wave))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xcmp.risenow) v(rise) v(stop) v(wave) i(vhold)
setplot const
let supply = 0
let half = 0
let output = 0
let lower = 0
let upper = 0
let middle = 0
let rest = 0
let rise_a = 0
let stop_a = 0

* ends of the search, 1 and 300 nA
alter vlog dc = 0
op
let const.supply = v(vdd)
echo "result low_end = $&i(vhold) $&v(xcmp.risenow) $&v(stop)"
alter vlog dc = 5.71
op
echo "result high_end = $&i(vhold) $&v(xcmp.risenow) $&v(stop)"
setplot const
let half = supply/2

* each threshold by bisection on the log of the current, to 0.2 percent
let lower = 0
let upper = 5.71
while upper - lower > 0.002
  let middle = (lower + upper)/2
  alter vlog dc = $&middle
  op
  let const.output = i(vhold)
  setplot const
  if output > 0
    let upper = middle
  else
    let lower = middle
  end
end
let rest = exp((lower + upper)/2)

let lower = 0
let upper = 5.71
while upper - lower > 0.002
  let middle = (lower + upper)/2
  alter vlog dc = $&middle
  op
  let const.output = v(xcmp.risenow)
  setplot const
  if output > half
    let upper = middle
  else
    let lower = middle
  end
end
let rise_a = exp((lower + upper)/2)

let lower = 0
let upper = 5.71
while upper - lower > 0.002
  let middle = (lower + upper)/2
  alter vlog dc = $&middle
  op
  let const.output = v(stop)
  setplot const
  if output < half
    let upper = middle
  else
    let lower = middle
  end
end
let stop_a = exp((lower + upper)/2)
echo "result threshold = $&rest $&rise_a $&stop_a"

* rise: from rest to three times the threshold
alter vlog dc = -50
alter vfrom dc = $&rest
let target = 3*rise_a
alter vto dc = $&target
option reltol=$&reltol
tran 1n 1.5u 0 $&tmax
wrdata cmp_rise v(wave) v(rise)

* stop: from rest, or from three times the threshold where that lies higher, to no current
let start = rest
if 3*stop_a > rest
  let start = 3*stop_a
end
alter vfrom dc = $&start
alter vto dc = 0
tran 1n 1.5u 0 $&tmax
wrdata cmp_stop v(wave) v(stop)
.endc
.end
