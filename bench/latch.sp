medhold_latch sequence: reset, stop alone, rise then stop, reset, with rsth against gate
.include cells/medhold_latch.spice

vdd vdd 0 {vdd}
vss vss 0 0

* inputs as logic edges of 1 ns through 3 kohm
vrise rised vss pwl(0 0 400n 0 401n {vdd} 500n {vdd} 501n 0)
vstop stopd vss pwl(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0 520n 0 521n {vdd} 620n {vdd} 621n 0)
vreset resetd vss pwl(0 {vdd} 100n {vdd} 101n 0 750n 0 751n {vdd} 850n {vdd} 851n 0)
vgate gated vss pwl(0 {vdd} 30n {vdd} 31n 0 60n 0 61n {vdd} 780n {vdd} 781n 0 810n 0 811n {vdd}
+ 900n {vdd} 901n 0 950n 0 951n {vdd})
rrise rised rise 3k
rstop stopd stop 3k
rreset resetd reset 3k
rgate gated gate 3k

* loads: the sequencer's input on pk, the core's keep-alive and reset gates on ka and rsth
cpk pk vss 5f
cka ka vss 4f
crsth rsth vss 4f

xlatch vdd vss rise stop reset gate pk ka rsth medhold_latch

.options reltol=1e-4
.save v(vdd) v(stop) v(pk) v(ka) v(rsth)

.control
set num_threads=1
tran 0.1n 1000n 0 1n
linearize v(vdd) v(stop) v(pk) v(ka) v(rsth)

* checks as (time, output, expected level): output 0 is pk, 1 is ka, 2 is rsth
compose times values 25n 25n 25n 55n 90n 90n 90n 190n 190n 190n 290n 290n 390n 390n 490n 490n 610n 610n 740n 740n 800n 800n 800n 840n 840n 840n 940n 940n 940n 990n 990n
compose outputs values 0 1 2 2 0 1 2 0 1 2 0 1 0 1 0 1 0 1 0 1 0 1 2 0 1 2 0 1 2 0 1
compose levels values 0 1 0 1 0 1 0 0 1 0 0 1 0 1 0 1 1 0 1 0 0 1 1 0 1 0 0 1 0 0 1
let step = time[1] - time[0]
let checks = length(times)
let errors = 0
let k = 0
while k lt checks
  let index = floor(times[k]/step + 0.5)
  let out = outputs[k]
  let sample = v(pk)[index]
  if out eq 1
    let sample = v(ka)[index]
  end
  if out eq 2
    let sample = v(rsth)[index]
  end
  let got = 0
  if sample gt v(vdd)[index]/2
    let got = 1
  end
  if got ne levels[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "errors = $&errors"

* set delay from the stop edge at 520 ns to pk
let index = floor(520n/step)
let stop_at = -1
let pk_at = -1
while index lt length(time) - 1
  let half = v(vdd)[index]/2
  if stop_at lt 0 and v(stop)[index] gt half
    let stop_at = time[index] - step*(v(stop)[index] - half)/(v(stop)[index] - v(stop)[index - 1])
  end
  if stop_at ge 0 and v(pk)[index] gt half
    let pk_at = time[index] - step*(v(pk)[index] - half)/(v(pk)[index] - v(pk)[index - 1])
    break
  end
  let index = index + 1
end
if pk_at gt 0
  let set_ns = (pk_at - stop_at)*1e9
  echo "set_delay_ns = $&set_ns"
end
.endc
.end
