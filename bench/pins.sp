medhold pin loads and levels for the integrator

.include cells/medhold.spice

vsup vdd 0 {vdd}
iib vdd ibias dc 2u

* each input from an ideal source, so that its current gives the pin's load
vin vin 0 dc 0.5 ac 0
vgate gate 0 dc {vdd} ac 0
vreset reset 0 dc 0 ac 0

xdut vdd 0 vin vout ibias gate reset pk stop medhold
cadc vout 0 1p
cpk pk 0 5f
cstop stop 0 5f

.control
set num_threads=1

* tracking: gate high, reset low
op
let ibias_v = v(ibias)
echo "ibias_v = $&ibias_v"
alter vin ac = 1
ac lin 1 1meg 1meg
let cin_vin_track_ff = 1e15*abs(imag(i(vin)))/(2*pi*1e6)
echo "cin_vin_track_ff = $&cin_vin_track_ff"
alter vin ac = 0
alter vgate ac = 1
ac lin 1 1meg 1meg
let cin_gate_ff = 1e15*abs(imag(i(vgate)))/(2*pi*1e6)
echo "cin_gate_ff = $&cin_gate_ff"
alter vgate ac = 0
alter vreset ac = 1
ac lin 1 1meg 1meg
let cin_reset_ff = 1e15*abs(imag(i(vreset)))/(2*pi*1e6)
echo "cin_reset_ff = $&cin_reset_ff"
alter vreset ac = 0

* holding: gate low
alter vgate dc = 0
op
alter vin ac = 1
ac lin 1 1meg 1meg
let cin_vin_hold_ff = 1e15*abs(imag(i(vin)))/(2*pi*1e6)
echo "cin_vin_hold_ff = $&cin_vin_hold_ff"

.endc
.end
