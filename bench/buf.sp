medhold_buf stability, slew and settling
.include cells/medhold_buf.spice

* the default solver: with KLU, which the channel's decks use, this deck ran four times longer
.options sparse

* open loop, broken at inn
vdd vdd 0 {vdd}
iibb ibb 0 2u
vlev inp 0 dc 0.8
xota vdd 0 inp inn out ibb medhold_buf
cadc out 0 1p
cvfb out 0 0.15p
lbreak out inn 1g
cbreak inn inj 1
vinj inj 0 dc 0 ac 1

* closed buffer, own supply, fed from a pwl through 1 kohm
vddb vddb 0 {vdd}
iibbb ibbb 0 2u
vstep src 0 dc 1.2 ac 1 pwl(0 1.2 200n 1.2 210n 0 1.2u 0 1.21u 0.5 2.5u 0.5 2.51u 1.2 4u 1.2 4.01u 0.5 5.5u 0.5)
rsrc src bin 1k
xbuf vddb 0 bin bout bout ibbb medhold_buf
cadcb bout 0 1p
cvfbb bout 0 0.15p

.control
set num_threads=1
* meas results go to /dev/null, so that only the figures below are printed
save v(out) v(inn) i(vdd) v(bin) v(bout) i(vstep)

let pm_worst = 1000
let ugf_worst = 1e12
let idd_worst = 0
let cin_worst = 0
let levels_ok = 1

foreach level 500 600 700 800 900 1000 1100 1200
  let volts = $level/1000
  alter vlev dc = $&volts
  alter vstep dc = $&volts

  * operating point
  op
  let idd = -i(vdd)*1e6
  if idd > idd_worst
    let idd_worst = idd
  end

  * loop gain and input capacitance
  ac dec 40 10 1g
  let loop = -v(out)/v(inn)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let ugf = 0
  let phase = 1
  meas ac ugf when loop_db=0 fall=1 > /dev/null
  if ugf > 0
    meas ac phase find loop_deg at=ugf > /dev/null
  end
  if ugf > 0 and phase < 0.5
    let pm = 180 + phase
    let ugf_mhz = ugf/1e6
    echo "pm_deg_$level = $&pm"
    echo "ugf_mhz_$level = $&ugf_mhz"
    if pm < pm_worst
      let pm_worst = pm
    end
    if ugf_mhz < ugf_worst
      let ugf_worst = ugf_mhz
    end
  else
    echo "no unity-gain crossing at $level mV"
    let levels_ok = 0
  end
  let admittance = abs(imag(i(vstep)))/(2*pi*frequency)*1e15
  let cin_ff = 0
  meas ac cin_ff find admittance at=100k > /dev/null
  if cin_ff > cin_worst
    let cin_worst = cin_ff
  end
end

if levels_ok > 0.5
  echo "pm_deg = $&pm_worst"
  echo "ugf_mhz_min = $&ugf_worst"
end
echo "idd_ua = $&idd_worst"
echo "cin_ff = $&cin_worst"

* follow error over the working range
dc vstep 0 1.25 5m
let error = abs(v(bout)-v(bin))*1e3
let follow = -1
meas dc follow max error from=0.5 to=1.2 > /dev/null
if follow >= 0
  echo "follow_mv = $&follow"
end

* reset to 0 V, then 0.5 to 1.2 V and back
alter vstep dc = 1.2
* the loop-gain copy's 1 F break capacitor made the transient stiff (300 s at ff_hot);
* at 1 fF that copy is an idle follower and the step figures move by under 0.1 %
alter cbreak = 1e-15
tran 2n 5.5u
let t20u = 0
let t80u = 0
let t20d = 0
let t80d = 0
let high = 0
let low = 0
meas tran t20u when v(bout)=0.64 rise=1 from=2.4u > /dev/null
meas tran t80u when v(bout)=1.06 rise=1 from=2.4u > /dev/null
meas tran t80d when v(bout)=1.06 fall=1 from=3.9u > /dev/null
meas tran t20d when v(bout)=0.64 fall=1 from=3.9u > /dev/null
meas tran high find v(bout) at=3.95u > /dev/null
meas tran low find v(bout) at=5.45u > /dev/null
let err_up = abs(v(bout)-high)
let err_dn = abs(v(bout)-low)
let settle_up = 0
let settle_dn = 0
meas tran settle_up when err_up=1m cross=last from=2.51u to=3.95u > /dev/null
meas tran settle_dn when err_dn=1m cross=last from=4.01u to=5.45u > /dev/null
if t20u > 2.4u and t80u > t20u and t80d > 3.9u and t20d > t80d
  let slew_up = 0.42/(t80u-t20u)/1e6
  let slew_dn = 0.42/(t20d-t80d)/1e6
  echo "slew_up_v_us = $&slew_up"
  echo "slew_dn_v_us = $&slew_dn"
end
if settle_up > 2.51u and settle_dn > 4.01u
  let settle_ns = (settle_up-2.51u)*1e9
  if settle_dn-4.01u > settle_up-2.51u
    let settle_ns = (settle_dn-4.01u)*1e9
  end
  echo "settle_ns = $&settle_ns"
end
.endc
.end
