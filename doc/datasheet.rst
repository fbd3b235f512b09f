medhold peak detect and hold channel
====================================

medhold captures the peak of positive 2 us semigaussian (CR-RC^4) shaper pulses of 10 to 700 mV on a 0.5 V baseline and holds it for the ADC of a gamma-ray spectroscopy readout chip. It is built in SKY130 with 1.8 V devices only and works from 1.62 to 1.98 V and from -40 to 85 C. The hold loop is a rectifying current mirror with a dynamic keep-alive: a transconductance gate compares the input with the buffered held value and draws current from the diode side of a PMOS mirror, whose output charges a 2.02 pF MIM hold capacitor. A keep-alive sink of about 3.5 nA keeps the mirror conducting while the channel tracks, and a latched comparator on the mirror's gate switches it off once the peak has passed, so that only leakage acts on the held value. A synthesisable sequencer clocked at 10 MHz resets the channel and raises hold for the ADC.

.. code-block:: text

                ┌───────────┐    ┌────────────┐        ┌──────┐
     vin ──────►│ gate      │ x  │ mirror k:1 │  hold  │ buf  │
                │ const. Gm ├───►│ keep-alive ├───┬───►│ x1   ├──┬──► vout (ADC)
       vfb ────►│           │    │ reset      │   │    └──────┘  │
        ▲       └───────────┘    └────────────┘  ═╧═ Ch 2 pF     │
        └────────────│─────────────────▲──────────────────────────┘
                     │ x               │ ka, rsth
                  ┌──▼──┐  rise   ┌────┴──┐  pk   ┌───────────┐
                  │ cmp ├────────►│ latch ├──────►│ sequencer ├──► gate, reset, hold
                  │     ├────────►│       │ stop ─►│  (logic)  │
                  └─────┘  stop   └───────┘       └───────────┘

Pins
----

The channel is drawn as one macro, medhold, 222.8 by 140.3 um (layout/medhold.py, LEF by Magic in build/lef/medhold.lef). Its pins are met2, on the left edge (vdd, vss, gate, reset, pk, stop, ibias) and the right edge (vout, vin). Loads are the imaginary part of each pin's current at 1 MHz on the whole extracted channel (``signoff sim signoff/channel.toml pins --corner tt,ss_cold,ff_hot``). The disturbance of vin is from the kick bench in the signoff run of signoff/medhold.toml, every block extracted (row input_kick), and its duration from that run's ff_hot folder run again with vin written out. The buffer's drive is from the buf bench (``signoff sim signoff/medhold.toml buf``, extracted buffer).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Load or drive
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - 117.3 uW at tt for the channel (row power)
   * - vin
     - in
     - shaper output, 0.5 V baseline, pulses up to 1.2 V, driven through the shaper's output resistance (1 kohm in every testbench)
     - 277, 345 and 274 fF at tt, ss_cold and ff_hot while tracking; 25 fF while holding. As gate falls the input selector kicks vin by at most 4.5, 3.3 and 8.3 mV (limit 20 mV), back within 1 mV in 3 ns at ff_hot; as gate rises it dips vin by up to 157, 98 and 222 mV, back within 1 mV in 5 ns at ff_hot. A shaper output shared with other circuits sees both.
   * - vout
     - out
     - held value for the ADC, 0.5 to 1.2 V
     - drives the ADC's 1 pF: slew 3.8 to 6.2 V/us, settling to 1 mV in 184 to 217 ns, static follow error 1.8 to 4.4 mV over 0.5 to 1.2 V (counted in the pedestal)
   * - ibias
     - in
     - 0.53 V at ff_hot to 0.67 V at ss_cold
     - 2 uA bias current into an NMOS diode
   * - gate
     - in
     - 1.8 V CMOS from the sequencer through a kit buffer cell
     - 38 to 39 fF; high tracks, low holds
   * - reset
     - in
     - 1.8 V CMOS from the sequencer through a kit buffer cell
     - 54 fF
   * - pk
     - out
     - 1.8 V CMOS
     - peak latched, to the sequencer; the benches load it with the kit's buf_1
   * - stop
     - out
     - 1.8 V CMOS
     - the comparator's stop flag, to the sequencer's stop time-out; loaded as pk

The sequencer (rtl/medhold_seq.sv) has these ports:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - 10 MHz
   * - rst_n
     - in
     - asynchronous reset, active low, puts the sequencer in CLEAR
   * - pk, stop
     - in
     - asynchronous, each through a two-stage synchroniser
   * - test, count[15:0]
     - in
     - tester mode and its hold length in clocks
   * - gate, hold, reset
     - out
     - as in the timing table

Operation
---------

While the channel tracks, the gate draws Gm (vin - vout - Vos) from the mirror's diode, clipped between zero and its largest current, and the mirror sources a tenth of it into the hold node, from which the keep-alive sink takes Ik. At rest the mirror carries k Ik, so the loop follows the input both ways, and it can fall at most at Ik/Ch. On a pulse's rise the mirror current exceeds about 2.5 to 3.4 times its resting value (ss_cold to ff_hot), and the comparator raises rise once that has lasted about 440 to 570 ns, which arms the latch. After the peak the input falls faster than the hold node can follow, the gate's current stops and the mirror's gate rises. When the mirror current falls below about a quarter of rest the comparator raises stop, and the armed latch sets pk, turns the keep-alive off and pulls the mirror's gate to vdd. The buffer closes the loop at vout, so its offset lies inside the loop.

The sequencer samples pk, lowers gate, which steers the gate's input from vin to vss so that no later pulse can charge Ch, and raises hold for the ADC. The reset has two phases. In CLEAR (reset high, gate low) the latch and its arm are cleared and the hold node is pulled to vss. In SETTLE (reset and gate high) the hold node is released and the loop brings it up to vin while the latch is still held clear. A pk within the first 20 clocks of TRACK belongs to a pulse that began during the reset, and the sequencer discards it and starts a new reset without raising hold. A stop that stays high for 100 clocks in TRACK without pk (a tail that falls too fast for the loop to follow) also returns the sequencer to CLEAR.

.. list-table:: Timing, 10 MHz clock
   :header-rows: 1

   * - State
     - reset
     - gate
     - hold
     - Length
   * - CLEAR
     - 1
     - 0
     - 0
     - 10 clocks
   * - SETTLE
     - 1
     - 1
     - 0
     - 30 clocks
   * - TRACK
     - 0
     - 1
     - 0
     - until pk, which must leave the synchroniser after the first 20 clocks, or 100 clocks of stop
   * - HOLD
     - 0
     - 0
     - 1
     - 100 clocks, or in tester mode the larger of count and 100

hold rises on the third clock edge after pk. The dead time of one event is 14 us of CLEAR, SETTLE and HOLD plus the pulse's own 2 us to its peak. In tester mode (test high) the hold lasts count clocks, so that droop and pedestal can be read at the pin over a longer time. Counts below 100 give the normal hold.

Performance
-----------

The rows below are the specification's and the project's own, as signoff/medhold.toml holds them. Unless noted they come from ``signoff run signoff/medhold.toml``, in which every block (medhold_core, medhold_buf, medhold_cmp, medhold_latch and medhold_bias) is simulated from its extracted layout (Magic, capacitance only), without the wiring between the blocks, and the kit's buffer cells at the logic boundary from the kit's netlists. signoff/channel.toml simulates the whole extracted channel in its rows channel_hold (-2.31, -0.86 and -0.60 mV at tt, ss_cold and ff_hot, signoff run signoff/channel.toml), device_voltage (section Device voltages) and loop_stability_cold_channel (45.2 degrees at ff, -40 C and 1.98 V, the worst of 0.5, 0.85 and 1.2 V). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The model rows run the real-number model on parameters that the same run measures on those netlists, and the sequencer rows run Icarus and the stock OpenROAD flow.

.. list-table:: Rows (signoff run signoff/medhold.toml, every block extracted)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
     - Bench
   * - function_tt, held minus peak, worst
     - ±8 mV
     - -2.29 mV
     - 
     - 
     - extracted
     - func
   * - function, held minus peak, worst
     - ±8 mV
     - -2.29 mV
     - -5.54 mV
     - -2.20 mV
     - extracted
     - func
   * - pedestal, 10 to 700 mV, worst
     - ±8 mV
     - -2.41 mV
     - -5.56 mV
     - -2.17 mV
     - extracted
     - sweep
   * - inl, endpoint fit
     - ±3.5 mV
     - -1.39 mV
     - 3.11 mV
     - 0.44 mV
     - extracted
     - sweep
   * - pedestal_mismatch, share within 15 mV
     - at least 0.95
     - 
     - 1.0 (40 of 40, -8.66 to 7.54 mV)
     - 
     - extracted
     - mc
   * - droop at 85 C, 1.62 and 1.98 V
     - 50 uV/us
     - 0.1, 0.1 uV/us
     - 0.1, 0.1 uV/us
     - 0.1, 0.1 uV/us
     - extracted
     - droop
   * - pileup shift
     - 1 mV
     - 0.00 mV
     - 0.00 mV
     - 0.00 mV
     - extracted
     - pileup
   * - power, worst of tracking, holding and a 700 mV event
     - 160 uW
     - 117.3 uW
     - 
     - 
     - extracted
     - power
   * - loop_stability, phase margin
     - at least 45 deg
     - 52.6 deg
     - 54.5 deg
     - 54.3 deg
     - extracted
     - loop
   * - buffer_stability, phase margin
     - at least 60 deg
     - 72.7 deg
     - 88.2 deg
     - 61.4 deg
     - extracted
     - buf
   * - model_agreement, model's held value minus the transistors', 300 mV
     - ±2 mV
     - -0.89 mV
     - -0.88 mV
     - -0.84 mV
     - model and extracted
     - model
   * - arm_slope, hold node's slope at which rise arms
     - 0 to 9.25 mV/us
     - 3.49 mV/us
     - 2.22 mV/us
     - 4.88 mV/us
     - block runs, extracted
     - model
   * - stop_slope, hold node's falling slope at which stop rises
     - 0 to 4.6 mV/us
     - 1.30 mV/us
     - 1.15 mV/us
     - 1.43 mV/us
     - block runs, extracted
     - model
   * - sequencer_bench, failures
     - 0
     - 0 of 321 checks
     - 
     - 
     - RTL and model
     - seq
   * - sequencer_slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.145 ns
     - 
     - 
     - routed netlist
     - flow
   * - sequencer_routing, violations
     - 0
     - 0
     - 
     - 
     - routed netlist
     - flow
   * - stop_arming, arm sets and holds on 31 stop edges with rise low
     - 0
     - 0
     - 0
     - 0
     - extracted
     - armstop
   * - input_kick, shaper output disturbed as gate falls, worst of 0.5, 0.85, 1.2 V
     - 20 mV
     - 4.46 mV
     - 3.30 mV
     - 8.33 mV
     - extracted
     - kick
   * - loop_stability_cold (ff, -40 C, 1.98 V)
     - at least 45 deg
     - 
     - 
     - 46.4 deg, on the extracted blocks without the wiring between them
     - extracted
     - loop
   * - loop_stability_mismatch (same crossing, 20 samples)
     - at least 45 deg
     - 
     - 
     - worst 31.9 deg, 8 below, open
     - extracted
     - loop
   * - small_pulse_mismatch (10 mV, 20 samples)
     - ±15 mV
     - 
     - 
     - 18 of 20 hold, -5.66 to 3.36 mV, open
     - extracted
     - mc
   * - pedestal_typical_stretch
     - ±3 mV
     - -2.41 mV
     - 
     - 
     - extracted
     - sweep
   * - droop_stretch
     - 10 uV/us
     - 0.1 uV/us
     - 0.1 uV/us
     - 0.1 uV/us
     - extracted
     - droop

Every row of the specification is met at every corner on the extracted blocks. The droop row's 10 us window resolves about 1 uV/us, so its figures say only that droop lies well below that (section Droop). Every bench whose latch decides a hold runs at reltol 1e-4 with steps of at most 5 ns (convergence.rst). The rows stop_arming and input_kick, of the project's own, are met, loop_stability_cold on the extracted blocks without the wiring between them, and loop_stability_cold_channel of signoff/channel.toml on the whole extracted channel. Two rows of the project's own stay open with their figures in signoff/pending, both set by the spread of the mirror's resting current under mismatch (section Mismatch): the loop's margin at its worst crossing, and the 10 mV pulse at ff_hot, which 2 of 20 samples do not hold with the comparator drawn, against none with its schematic. A third, device_voltage_ff_hot in signoff/channel.toml, is open as well (section Device voltages).
The crossings of the specification's ranges (ss at -40 C and 1.98 V, ss at 85 C and 1.62 V, ff at 85 C and 1.62 V, ff at -40 C at both supplies, tt at both temperature ends, passives against transistors) were run once for each block outside CI; corners.rst gives their tables. No crossing misses a row. The loop's margin is lowest at ff, -40 C and 1.98 V: 47.5 degrees on the extracted core with the other blocks from their schematics (the crossing runs), 46.4 degrees on the extracted blocks without the wiring between them (row loop_stability_cold), and 45.2, 48.5 and 50.4 degrees at 0.5, 0.85 and 1.2 V on the whole extracted channel (row loop_stability_cold_channel, signoff run signoff/channel.toml).

Mismatch
--------

.. list-table:: Mismatch, fixed seeds (signoff run signoff/medhold.toml, every block extracted)
   :header-rows: 1

   * - Row
     - Samples
     - Spread
     - Result
   * - pedestal_mismatch, 300 mV at ss_cold
     - 40
     - -8.66 to 7.54 mV, mean -0.79 mV, sigma 4.00 mV
     - 40 of 40 within 15 mV, met
   * - small_pulse_mismatch, 10 mV at ff_hot
     - 20
     - -5.66 to 3.36 mV over the 18 that hold, sigma 3.12 mV
     - 2 samples hold nothing, open
   * - loop_stability_mismatch, ff at -40 C and 1.98 V
     - 20
     - 31.9 to 58.1 deg, mean 46.4 deg, sigma 8.9 deg
     - 8 samples under 45 deg, open

The open rows come from the mirror ratio at rest, which rests on one M2 unit in weak inversion. Its threshold mismatch moves the ratio by tens of percent when cold, and the loop's margin goes as its square. The keep-alive sink of two units on a fourteen-unit reference, about 1.6 times the earlier current (3.4 to 3.7 nA against 2.2 to 2.4 nA, model bench), and a rise stage with eight times the pair's area lift the nominal margin there from 44.3 to 47.5 degrees and hold every small pulse. A larger keep-alive meets the row but brings the rise threshold so near rest that mismatch can put it there: corners.rst records the attempts. The comparator bench under mismatch at ss_cold (40 samples) puts the rise threshold at 2.67 times rest in the median sample and 1.50 times in the lowest, against 3.83 and 1.53 before the change. With every block drawn and extracted, the samples draw their mismatch from other devices in another order than with the blocks' schematics, so each sample is another channel: the 300 mV pulse at ss_cold now lies within 15 mV in all 40 samples (39 of 40 before, with the blocks other than the core from their schematics), while the 10 mV pulse at ff_hot is lost in 2 of 20 (none before). The two lost samples, 7 and 20, rested with x furthest above the comparator's rise reference in the run that corners.rst records (Attempts with every block drawn), 101.4 and 93.0 mV against 60.7 to 91.2 mV in the others, and corners.rst records three attempts on them. The same two samples are lost in the present run. The figures of the keep-alive change in this paragraph (44.3 to 47.5 degrees, every small pulse held, the rise threshold at 2.67 and 1.50 times rest) were run on the extracted core with the other blocks from their schematics.

Device voltages
---------------

The channel uses 1.8 V devices only, so no transistor may see more than the top of the supply range, 1.98 V, across any two of its terminals. The stress bench (bench/stress.sp) runs one event cycle on the whole extracted channel with the sequencer co-simulated: CLEAR, SETTLE, a 700 mV pulse through 1 kohm, the hold and the next CLEAR and SETTLE, with gate and reset from the kit's buf_2 and pk and stop loaded by buf_1. bench/stress.py flattens the channel's netlist and takes the largest |Vgs|, |Vgd|, |Vds| and |Vgb| of each transistor over every time point.

.. list-table:: Largest voltage across a transistor (signoff run signoff/channel.toml, whole extracted channel)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - device_voltage, device_voltage_ff_hot
     - 1.98 V
     - 1.96 V
     - 1.86 V
     - 2.14 V, open

At tt and ss_cold the largest voltages come from the latch's stack nodes and logic outputs, which fast edges take past a rail by up to 0.16 V at tt and 0.24 V at ss_cold (pkb as reset rises), within the 0.18 and 0.36 V that the lower supplies leave. At ff_hot the supply is itself 1.98 V, so the row allows no node past a rail, and 148 of the 561 transistors exceed it, 20 of them by more than 70 mV (failure note latch_delay_overstress, which also gives the three attempts). The arm delay and the reset window are current-limited stages with gate capacitors of their own, and ka and rsth leave the latch through always-on slew pairs, so that no switched long channel and no fast ka or rsth edge drives a node far past a rail.

Power
-----

The channel's transistors draw 117.3 uW at tt, worst over tracking, holding and one whole 700 mV event cycle (power bench, signoff run, every block extracted). The sequencer's power comes from the stock flow's routed netlist at tt (sky130_fd_sc_hd__tt_025C_1v80) and 10 MHz, with the switching activity of a gate-level Icarus run of that netlist over 10 ms of events arriving at random at 29.9 kHz (299 events, 202 holds), read into OpenROAD as a VCD with every pin annotated (flow bench, ``signoff sim signoff/medhold.toml flow``).

.. list-table::
   :header-rows: 1

   * - Part
     - Power at tt
     - Run
   * - channel, transistors
     - 117.3 uW
     - power bench, every block extracted
   * - sequencer, sequential cells
     - 14.14 uW
     - flow bench, routed netlist, VCD activity
   * - sequencer, clock tree
     - 13.98 uW
     - flow bench
   * - sequencer, combinational cells
     - 0.64 uW
     - flow bench
   * - total
     - 146.1 uW (limit 160 uW)
     -

The sequencer's power is almost all clock: the tree and the 34 flip-flops' internal clock power. With every input toggling on one clock in ten (set_power_activity -input -activity 0.1) the flow reports 48.0 uW, which would give 165.3 uW in all. That activity is far above the channel's, whose count, test and rst_n stay put and whose pk and stop change twice an event. The kit's functional cell models give the gates no delay, so glitches are not counted in the combinational part.

Noise and false holds
---------------------

The channel's input-referred density at 159 kHz, the peak of the shaper's noise, was 27.4 nV/sqrt(Hz) at tt, 23.6 at ss_cold and 31.0 at ff_hot (noise_ac bench, extracted core; noise.rst), and the transient noise bench found no hold, pk or rise edge in 200 us of 0.3 mV rms shaper noise, with and without the channel's own white noise, at the three corners and three crossings. Both ran on the design before the keep-alive and comparator change. On the cells of the keep-alive change, with the other blocks from their schematics, the transient noise bench was run at ff_hot only (convergence.rst): no hold, pk or rise edge, with 2 stop edges from the shaper's noise and 34 with the channel's own added; the noise_ac bench was not run again. Neither noise bench was run with every block drawn. 200 us can show no rate near one a second, so the false-hold rate is estimated from .noise by Rice's formula (model_noise bench, ``make model-runs``).

The comparator watches x, whose voltage gives the current that the gate draws from the mirror. The bench takes the noise at x from .noise while the channel tracks at the baseline, the shaper's part through the loop's gain to x and the channel's own part, and turns it into mirror current with the diode's slope, which it finds from the comparator's two reference voltages at the operating point (48.3 to 53.1 mV an e-fold). A hold needs rise first, and rise must last for its persistence T, so the rate at which the current averaged over T rises through the rise threshold bounds the rate of false holds from above. Stop is crossed millions of times a second by the loop's own noise, which is why the latch is armed by rise alone.

.. list-table:: Estimate from .noise (model_noise bench, extracted core and block schematics)
   :header-rows: 1

   * - Corner
     - Resting current
     - Rise, stop over rest
     - Persistence
     - Arming rate at 0.3 mV rms
     - Largest shaper noise for one false hold a second
   * - tt
     - 32.8 nA
     - 3.05, 0.249
     - 478 ns
     - 0.011 /s
     - 0.37 mV rms
   * - ss_cold
     - 34.2 nA
     - 2.55, 0.209
     - 566 ns
     - 96 /s
     - 0.23 mV rms
   * - ff_hot
     - 31.1 nA
     - 3.44, 0.299
     - 436 ns
     - 4e-8 /s
     - 0.55 mV rms

The largest shaper noise on the baseline for fewer than one false hold a second is therefore 0.23 mV rms, set by ss_cold, where the rise threshold lies closest to rest. Before the keep-alive was raised to its present 3.4 to 3.7 nA it was 0.26 mV rms (16 false holds a second at 0.3 mV rms, against 96 now); the aim of 0.3 mV rms at every corner is met at tt and ff_hot and missed at ss_cold (corners.rst, Margins against the aims). It is an estimate from .noise: ngspice's devices are silent in transient, and the noise at x, 29 to 36 mV rms of the channel's own from 1 kHz to 100 MHz, is not small against the diode's slope of 48 to 53 mV an e-fold, so the linear step from x to current is rough. The same bench gives a stop rate of 2.8 to 3.7 million a second, while the transient bench counted 0.5 million a second with the channel's own noise on the design before the change (noise.rst), so the estimate leans high.

The estimate covers one path to a false hold, the one in which noise holds the mirror current above the rise threshold for the persistence and so arms the latch. It takes for granted that stop alone never arms it, although stop rises about half a million times a second in the transient noise bench with the channel's own noise. The armstop bench checks that part: a wander of the baseline raises stop 31 times with rise low, through sharp drops and through slow falls that leave x near the stop threshold, and it counts every arm set and hold (row stop_arming). It found none at tt, ss_cold and ff_hot, and the arm latch's output stayed at or below 0.14, 0.12 and 0.28 mV (signoff run, every block extracted). Its slow falls run at 3 mV/us, past the stop slope of 1.15 to 1.43 mV/us at every corner. A hold that the simulator makes and the circuit does not is kept out of the benches by their transient settings (convergence.rst).

Droop
-----

The droop map below ran on the design before the keep-alive and comparator change and was not run again (make droop-map); the droop row on the present design gives 0.1 uV/us or less at every corner and supply, the limit of its 10 us window. Droop was run in tester mode with a 1500-clock hold, measured on vout over 100 us, from about 8 us into the hold, at each corner's own supply, at four held levels and three temperatures (``make droop-map``, extracted core, with the bench at reltol 1e-5 and steps of up to 20 ns before its move to 5 ns). The bench sets ngspice's gmin to 1e-18 S, because the default 1e-12 S on the hold node's junctions draws about 1.8 pA and was most of the earlier figure (failure note droop_gmin). The 100 us window resolves about 0.1 uV/us at the bench's tolerance, and the figures below are signed (negative is falling). The droop row measures over 10 us instead (``window`` of the bench, 10 us unless given), which resolves about 1 uV/us and serves both the 50 uV/us row and the 10 uV/us stretch row at a tenth of the run time.

.. list-table:: Droop in uV/us (droop bench, extracted core)
   :header-rows: 1

   * - Corner, held level
     - -40 C
     - 27 C
     - 85 C
   * - tt, 10 mV
     - 0.000
     - 0.000
     - -0.095
   * - tt, 100 mV
     - 0.000
     - -0.001
     - -0.096
   * - tt, 300 mV
     - 0.000
     - 0.000
     - -0.098
   * - tt, 700 mV
     - 0.000
     - 0.000
     - -0.100
   * - ss_cold, 10 mV
     - 0.000
     - -0.001
     - -0.095
   * - ss_cold, 100 mV
     - 0.000
     - 0.000
     - -0.095
   * - ss_cold, 300 mV
     - 0.000
     - -0.001
     - -0.096
   * - ss_cold, 700 mV
     - 0.000
     - 0.000
     - -0.100
   * - ff_hot, 10 mV
     - 0.003
     - 0.004
     - -0.082
   * - ff_hot, 100 mV
     - 0.001
     - 0.000
     - -0.086
   * - ff_hot, 300 mV
     - 0.000
     - -0.001
     - -0.089
   * - ff_hot, 700 mV
     - 0.000
     - 0.000
     - -0.100

Droop is below the bench's resolution at -40 and 27 C, and about -0.1 uV/us at 85 C at every held level. At ff_hot the model bench's hold deck gives a net leakage of -0.150 pA at 0.5 V and -0.172 pA at 1.2 V, which on its 1.83 pF is -0.08 to -0.09 uV/us.

Overload
--------

A pulse of 900 mV (1.4 V at vin, above the 1.2 V input range) in the function bench's cycle (``signoff sim signoff/medhold.toml func --corner tt,ss_cold,ff_hot --at a1=0.9``, extracted core) is held at 1397.4 mV at tt, 1360.8 mV at ss_cold and 1401.1 mV at ff_hot against its 1400 mV peak. At ss_cold the gate leaves its range at 1.62 V, and the pedestal is -39.3 mV. The other pulses of the cycle are held as without the overload (worst -2.6, -5.3 and -2.0 mV). The function bench's own cycle covers the other cases: a 700 mV pulse 1 us before a hold ends gives no further hold, a pulse 2.1 us before SETTLE ends is discarded, one that peaks as reset falls is caught by the stop time-out, and the 100 mV pulses after them are held (row function). A 700 mV pulse 5 us into the hold of a 300 mV pulse moves the held value by less than 0.01 mV (row pileup).

Model
-----

model/medhold_model.sv steps the loop 50 times a clock period, half a step off the clock's edges. The gate's current is Gm(v) (vsel - vout - Vos(v)) clipped between 0 and Imax, with vsel = vin while gate is high and 0 otherwise. The mirror's output against its input is a table on log scales, zero while ka is low. The hold node integrates that output less Ik while ka is high, plus the leakage at the held level, over Ch, and is cleared while reset is high and gate low. vout follows the hold node plus the buffer's offset with a first-order lag. Rise follows the mirror current above its threshold after the persistence, stop follows it below its threshold after the stop delay, the arm flag and the peak latch follow the latch cell's logic with its delay, and the hold node steps by the charge step when ka falls. The model has no parameter of its own. The model bench (bench/model.py) runs seven block decks in bench/model/ at the corner that signoff gives, through its header and netlist, and bench/model_params.py writes the parameter file.

.. list-table:: Model parameters from block runs, and the agreement (signoff run signoff/medhold.toml, every block extracted)
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - gate Gm over 0.5 to 1.2 V
     - 157.7 to 188.2 uS
     - 168.6 to 186.9 uS
     - 147.8 to 177.4 uS
   * - gate offset Vos over 0.5 to 1.2 V
     - -2.86 to 0.80 mV
     - -1.75 to 2.31 mV
     - -1.00 to -0.41 mV
   * - gate Imax
     - 18.5 uA
     - 13.8 uA
     - 21.9 uA
   * - mirror ratio at rest, resting current
     - 9.10, 32.8 nA
     - 10.13, 34.2 nA
     - 8.33, 31.1 nA
   * - mirror ratio at 5 uA
     - 9.92
     - 10.58
     - 9.37
   * - Ik
     - 3.60 nA
     - 3.38 nA
     - 3.73 nA
   * - Ch with the buffer's input
     - 2.072 pF
     - 2.317 pF
     - 1.839 pF
   * - leakage at 0.5 and 1.2 V
     - 0.000524, -0.000551 pA
     - 8.15e-05, -3.47e-06 pA
     - -0.15, -0.172 pA
   * - buffer offset over 0.5 to 1.2 V
     - 0.48 to 2.59 mV
     - 0.42 to 1.76 mV
     - 0.54 to 4.49 mV
   * - buffer time constant
     - 15.7 ns
     - 18.6 ns
     - 13.9 ns
   * - rise threshold, delay
     - 100.6 nA, 577 ns
     - 87.4 nA, 717 ns
     - 108.6 nA, 529 ns
   * - stop threshold, delay
     - 8.10 nA, 280 ns
     - 7.20 nA, 324 ns
     - 8.93 nA, 252 ns
   * - latch delay, stop to ka
     - 1.97 ns
     - 2.84 ns
     - 1.55 ns
   * - charge step when ka falls
     - -0.088 mV
     - 0.033 mV
     - -0.314 mV
   * - arm slope, stop slope (rows arm_slope, stop_slope)
     - 3.49, 1.30 mV/us
     - 2.22, 1.15 mV/us
     - 4.88, 1.43 mV/us
   * - model's held value, transistors' held value, 300 mV pulse
     - 796.82, 797.71 mV
     - 798.26, 799.15 mV
     - 798.63, 799.46 mV
   * - difference (row model_agreement)
     - -0.89 mV
     - -0.88 mV
     - -0.84 mV

The model's records below (``make model-runs``) ran on the block runs of the design before the keep-alive and comparator change, and only model_noise was run again (section Noise and false holds). They run on the same block runs at each corner. The linearity run holds one pulse every 25 us at 70 amplitudes from 10 to 700 mV. The spectrum run takes 4 ms of pulses arriving at random at 30 kHz (seed 7), half of them a 450 mV line, a fifth a 120 mV line and the rest spread evenly from 20 to 300 mV, on 0.3 mV rms of CR-RC^4 shaper noise, and sorts each hold by the pulses that may own it. A hold shared by two pulses is a pile-up, and the pulses that find the channel busy are lost, so 57 to 58 percent of the pulses give a hold of their own at 30 kHz. Every run completed at every corner. Against the sweep of the transistors (signoff run at the earlier settings of reltol 1e-3 and 20 ns steps, extracted core), the model's pedestal lies within 0.9 mV at tt and 0.75 mV at ff_hot over the ten amplitudes of the sweep, and within 2.2 mV at ss_cold, where at 700 mV the transistors hold -5.27 mV and the model -3.11 mV. There the gate runs close to its largest current on the pulse's steepest part, and the model's clipped straight line is kinder than the gate's large-signal curve, which the block runs measure only at rest and at +0.3 V. The model's row is held at 300 mV, where it agrees within 0.89 mV at every corner.

.. list-table:: Model records (model_linearity and model_spectrum benches)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - pedestal, 70 amplitudes from 10 to 700 mV
     - -2.96 to -0.76 mV
     - -3.11 to -1.47 mV
     - -2.53 to 0.26 mV
   * - INL, endpoint fit, worst
     - -1.99 mV
     - 1.45 mV
     - -0.46 mV
   * - spectrum: pulses, holds, holds of one pulse
     - 117, 78, 68
     - 117, 77, 67
     - 117, 78, 68
   * - spectrum: held minus amplitude, mean and rms
     - -2.06, 0.54 mV
     - -2.30, 0.52 mV
     - -0.92, 0.82 mV
   * - 450 mV line: shift, FWHM
     - -2.37, 0.79 mV
     - -2.20, 0.77 mV
     - -1.75, 0.78 mV
   * - 120 mV line: shift, FWHM
     - -1.54, 0.77 mV
     - -2.66, 0.78 mV
     - -0.09, 0.77 mV

Plots
-----

The plots were made on the design before the keep-alive and comparator change and were not made again. They are made by ``make plots`` (doc/plots.py) from the runs of ``make plots-runs``: the sweep at the three corners and the function bench at tt (extracted core), the model's linearity runs and the droop map.

.. image:: plot_pedestal.png

.. image:: plot_inl.png

.. image:: plot_hold.png

.. image:: plot_droop.png

.. image:: medhold_core_layout.png

Verification
------------

.. list-table::
   :header-rows: 1

   * - Check
     - What it runs
   * - signoff/medhold.toml
     - every row above at its corners, and the faults tests/faults/buf_miller_cap_small.patch (buffer_stability, the Miller capacitor drawn and netlisted at a seventh of its area), tests/faults/seq_discard_window_short.patch (sequencer_bench), tests/faults/cmp_stop_sink_short.patch (stop_slope, a slip that moves a figure of the model bench through its block runs) and tests/faults/cmp_rise_copy_on_stop.patch (stop_slope, one of the rise reference's 20 nA copies wired to the stop reference)
   * - signoff/core.toml
     - DRC, LVS and extraction of the drawn core, the row core_gm_ratio, and the layout fault tests/faults/layout_dummy_on_x.patch
   * - signoff/buf.toml, cmp.toml, latch.toml, bias.toml
     - DRC, LVS and extraction of each drawn block, its one row (buf_phase_margin, cmp_rise_ratio, latch_sequence, bias_ratio_error) at the three corners, and for the bias the layout fault tests/faults/bias_mirror_dummy_on_ibg.patch
   * - signoff/channel.toml
     - DRC, LVS and extraction of the assembled channel, signoff's check of its LEF, the row channel_hold at the three corners, the rows device_voltage (tt, ss_cold) and device_voltage_ff_hot, and the row loop_stability_cold_channel (ff_hot at -40 C)
   * - make test
     - the measurement scripts' tests, the sequencer's testbench around the model, and Yosys synthesis of the sequencer
   * - make model-runs, make droop-map, make noise, make mc-cold
     - the records above that are too long for CI
   * - make convergence
     - every bench that decides a hold at its own transient settings and at a tenth of reltol with half the step (convergence.rst)
