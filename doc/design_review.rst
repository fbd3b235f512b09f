Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation only. Each finding below is a case that the plan failed, with the change made to the plan and the run that covers it. A second reading of the revised plan added R11 and R12, which change the latch and the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A complementary gate whose two pairs are each sized for the full Gm doubles its Gm in mid-range, where both conduct. At tt and 0.85 V the loop margin falls to 23 to 38 degrees. Halving the pairs instead leaves a 700 mV top on one pair at ss_cold with tau near 170 ns and a missed top of about -10 mV.
     - fails loop_stability or pedestal
     - One tail steered between LVT pairs held in weak inversion, so Gm_max/Gm_min stays within 1.3 over 0.5 to 1.2 V. The mirror-pole rule is checked at Gm_max and Ch low, tau at Gm_min and Ch high. The buffer's input stage is steered in the same way.
     - loop bench (phase margin and Gm at eight levels, every corner, row loop_stability), gate bench (Gm at eight levels), sweep at ss_cold
   * - R2
     - A 30 uA gate cannot give the single-pair Gm and also sink the 15 uA that a 700 mV rise needs at ss_cold (k x Ch x 0.65 V/us). The pedestal integrates to -9 to -11 mV.
     - fails pedestal, inl
     - Gate tail 18 uA, gate about 36 uA in all, buffer 22 uA or less, analog total near 70 uA. The first cut's pairs run in moderate inversion (gm/Id near 18), so its tail is 30 uA, steered 3:2 into the NMOS pair, and the gate draws about 60 uA. The power row still holds at tt.
     - gate bench (Imax at ss_cold), sweep (rows pedestal, inl), power (row power)
   * - R3
     - Baseline noise of 0.2 to 0.5 mV rms crosses a falling-slope trigger of Ik/(2 Ch) thousands of times a second, and no noiseless transient shows it.
     - channel unusable in a system
     - The latch is armed only by a rise faster than 4 Ik/Ch (mirror current above five times rest) and set only by stop while armed. Reset clears both. The channel's own noise, which the loop turns into mirror current at up to a few MHz, was found to arm the latch too, so the comparator passes rise on only after it has lasted about 400 ns.
     - noise bench (make noise, recorded in doc/noise.rst), comparator bench for the two thresholds
   * - R4
     - A 700 mV pulse 0 to 4 us into a normal hold leaves vout far above vin when TRACK starts. Stop is high, the latch sets at once, and a value from the tail goes to the ADC.
     - false events
     - Stop high as reset falls also arms the latch, so pk comes within a clock. The sequencer discards a pk seen in the first 20 clocks of TRACK and starts a new reset.
     - func bench (pulse p3, 1 us before a hold ends, must give no hold), cosim bench and the sequencer testbench (discard window at TRACK clocks 19, 20 and 21)
   * - R5
     - A 40-clock normal hold ends before the pile-up pulse arrives 5 us into it, so that pulse is tracked and held instead.
     - fails pileup
     - Normal hold of 100 clocks, so the pulse peaks 7 us into it. The pileup bench runs in normal mode.
     - pileup bench (row pileup)
   * - R6
     - Tester count 0 is undefined, and counts under 30 end the hold on a 700 mV tail, which is then held again.
     - tester sequence breaks
     - The tester hold lasts the larger of count and 100 clocks.
     - sequencer testbench (counts 0, 1, 100, 300 and 65535), cosim bench (count 300)
   * - R7
     - A small, long standard-Vt mirror output leaves x near 0.11 V at 1 uA at ss_cold and 1.62 V, so the 700 mV peak is missed by hundreds of mV. An LVT mirror instead leaks 0.1 to 0.2 nA at ff_hot.
     - fails pedestal or droop
     - Standard-Vt mirror of 0.8/0.25 um units, ten in the diode, which keeps x at 0.50 V with 15 uA at ss_cold and 1.62 V.
     - sweep and func at ss_cold, droop (row droop)
   * - R8
     - A comparator threshold at half the resting current lies within the mismatch of the mirror units, and its nanoamp leg needs microseconds to swing.
     - fails pedestal_mismatch
     - The comparator compares the voltage of x with replica diodes at five times and a quarter of the resting density, in 1 uA stages. The mismatch budget takes a sigma of ln(current) of 0.2.
     - mc bench (row pedestal_mismatch, 40 samples at ss_cold), comparator bench
   * - R9
     - The sequencer's power is counted nowhere, because d_cosim simulates none.
     - margin
     - The datasheet adds the flow's power report to the transistor figure. The analog budget is 126 uW.
     - power bench (row power); the flow's power report waits for the sequencer's flow
   * - R10
     - Ch is 1.79 pF at ff_hot, so 50 uV/us allows 89 pA of net leakage on the hold node, not 100 pA.
     - margin
     - Leakage budget restated, with 15 pA aimed for on the schematic.
     - droop bench at 85 C and both supply ends (row droop)
   * - R11
     - A pulse that peaks just before reset falls leaves the mirror current between a quarter and five times rest at that moment. Rise is low and stop is not yet high, so nothing arms the latch and the stop that follows is ignored. vout stays near the peak and falls at Ik/Ch, and every smaller pulse is lost for up to 700 us.
     - channel blind for hundreds of microseconds
     - The channel brings stop out to the sequencer, which synchronises it and returns from TRACK to CLEAR when stop stays high for 100 clocks without pk.
     - func bench (p5 starts 2.1 us and p8 2.0 us before a settle ends, so that p8 peaks as reset falls, and the 100 mV pulses p6 and p9 after them must be held), sequencer testbench and cosim bench (stop time-out)
   * - R12
     - After baseline noise leaves vout a millivolt above vin, the mirror is off and stop is high when a pulse arrives. x falls through the stop and rise thresholds within about 35 ns. If stop releases later than rise asserts, the latch arms and sets at once and holds a few millivolts.
     - wrong held value
     - Rise sets the arm flag only while stop is low, and the armed flag reaches the set gate about 30 ns late, so that a stop still falling as rise arms cannot set the latch.
     - func bench (pulse p7 arrives while vout sits 3 mV above vin after a fast baseline drop), every corner

Review of the first cut
-----------------------

The first cut met every locked row at tt, ss_cold and ff_hot on the schematic. Running single benches at crossings of the specification's ranges (``signoff sim signoff/medhold.toml BENCH --corner C --at ...``) and reading the cells found F1 to F5. The changes that followed alter the loop's quantities (Gm, k at rest, Cx and the gate's tail), so the specification and the changed plan went to a reviewer who had no part in them and who ran its own decks on the candidate cells; R13 to R17 are its findings. F6 to F9 were found when the first cut's plan for the model, the sequencer's bench and the noise was read against the specification. The crossings and the aims for margin are tabulated in corners.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Loop phase margin 40.5 degrees at ff, -40 C and 1.98 V with 0.5 V in, and 45 to 47 degrees at other cold crossings. Two causes. M2's drain-induced barrier lowering made the mirror ratio at rest near 7 instead of 10, least when cold, so M1 carried little current and the loop's unity gain was high. At ss_cold and 0.8 to 0.9 V the standard-Vt input selector was nearly off, which put a pole near 2 MHz in the gate's transconductance.
     - fails loop_stability at a crossing
     - Mirror units 1.12/0.35 um instead of 0.8/0.25 um (same W/L), LVT selector devices, tail 22 uA. Failure notes mirror_dibl_cold and gate_selector_dead_zone. The crossing reaches 51.8 degrees on the schematic but 44.3 on the extracted core, so its row stays open with that figure. Mismatch takes the worst sample to 31.9 degrees (see corners.rst).
     - row loop_stability_cold (loop bench at ff_hot with temp -40), row loop_stability_mismatch (20 samples there), loop bench at the ten crossings (corners.rst)
   * - F2
     - At ff_hot the loop's unity gain at rest was 0.28 to 0.38 MHz against 1.1 to 1.9 MHz elsewhere. x rests 0.29 V below vdd there, so the PMOS units that return I0 to x left saturation and took three quarters of the gate's signal current.
     - margin, and a slow loop at rest
     - I0 from 6 uA to about 2.7 uA (four return units and a stacked pair), so the return's conductance at x is a fraction of M1's. Failure note core_mirror_gain_hot.
     - loop bench (unity gain at rest at every corner and crossing), core bench
   * - F3
     - 150.4 uW on transistors at tt left 9.6 uW for a sequencer of about 12 uW. The gate drew about 61 uA.
     - channel over its power limit with its logic
     - Tail 22 uA, I0 about 2.7 uA, gate about 38 uA at the baseline (gate bench). The power bench now also averages a whole 700 mV event cycle. The channel draws 116.8 uW over that cycle at tt on the extracted core.
     - power bench (row power)
   * - F4
     - Thin margins at the worst corner: buffer 65.9 degrees at ff_hot and 63.6 at ff, -40 C; loop 52 degrees; pedestal -5.70 mV and INL -2.65 mV at ss_cold.
     - margin
     - Buffer Miller capacitor 0.30 pF instead of 0.27 pF. The other changes are those of F1 to F3. Aims missed after three or more attempts are recorded with their best figures in corners.rst.
     - rows at every corner, loop and buf benches at the crossings
   * - F5
     - The rise persistence of about 400 ns against about 0.8 us of rise for a 10 mV pulse at ff_hot had not been tried with mismatch.
     - missed small pulses in part of production
     - Not yet fixed. The row finds 3 of 20 samples that hold no 10 mV pulse at ff_hot, because rise lasts less than the persistence where the single M2 unit's mismatch moves the mirror ratio against the rise reference. The row stays open with that figure.
     - row small_pulse_mismatch (mc bench, 10 mV pulse, 20 samples at ff_hot)
   * - R13
     - With a steady input at the top of the range the steered NMOS tail adds about 19 uA: at tt the channel draws 113 uW at 0.5 V in and 152 uW at 1.2 V. With the sequencer's 12 uW estimate that is over 160 uW. The power bench averaged the baseline and a hold only.
     - power limit in a state that the bench did not visit
     - The input is a pulse train on a 0.5 V baseline, so the channel sits at the top of the range only near a peak. The power bench now also averages one whole 700 mV event, from its start to the next track (116.8 uW at tt on the extracted core), and the row takes the worst of its three windows. The steady 1.2 V figure is given in corners.rst.
     - power bench (row power), reviewer's operating-point deck over 0.5 to 1.2 V
   * - R14
     - The gate's imbalance at rest changes with the input level, -435 to +570 nA at ss_cold and +93 to +920 nA at ff, 85 C, 1.62 V, so the loop offset runs from -2.5 to +5.8 mV against a budget of 1 mV. INL is -2.38 mV at that crossing and 2.46 mV at ss_cold.
     - margin (rows met)
     - Longer pair-load mirrors (8/2 instead of 4/1) were tried and moved the imbalance by under 10 percent. The remainder comes from the NMOS pair and its loads at unequal drain voltages near the top of the range. INL's aim of 2.1 mV stays missed, with its best figure in corners.rst.
     - sweep (rows pedestal, inl), gate bench at ss_cold and the crossings
   * - R15
     - At ss_cold tau = k Ch/Gm is 116 to 128 ns against 100 ns in the plan, and the gate is near its 17.8 uA limit at the steepest point of a 700 mV pulse, where vout lags by 104 mV.
     - margin (rows met)
     - None. The budget for the missed top at ss_cold is about 6 mV. The 700 mV pedestal there is -2.3 mV, helped by the +2.5 mV offset of R14.
     - sweep at ss_cold (rows pedestal, inl)
   * - R16
     - When gate rises, the selector connects the discharged pair gates to vin, which dips by about 300 mV through the shaper's 1 kohm. When gate falls it kicks vin by +28 mV at ss_cold and +76 mV at ff_hot.
     - disturbs a shared shaper output
     - None in the channel. A shaper output that feeds other circuits must tolerate these steps, which fall in SETTLE and at the start of HOLD.
     - reviewer's transient deck with a 700 mV pulse
   * - R17
     - I0 is 2.7 to 2.9 uA, because each 1/4 unit carries 0.62 uA, and the gate draws 45 to 47 uA at the baseline. Several comments in the cells still gave the first cut's sizes.
     - documentation
     - Comments and figures corrected.
     - reading of the cells
   * - F6
     - The noise bench's 200 us of baseline gives no rate that matters to a spectrometer: one false hold a second is one in 5,000 such runs, and ngspice's transient has no device noise.
     - unknown false-hold rate
     - The model_noise bench takes the noise at x from .noise (shaper part through the loop's gain, and the channel's own), turns it into mirror current with the diode's slope and bounds the arming rate by Rice's formula on the current averaged over the rise persistence. At 0.3 mV rms of shaper noise the bound is 0.0023, 16 and 2e-8 false holds a second at tt, ss_cold and ff_hot, and the largest shaper noise for one a second is 0.26 mV rms, set by ss_cold (datasheet, Noise and false holds).
     - model_noise bench at the three corners (make model-runs), noise bench (make noise)
   * - F7
     - Droop was known only while holding 700 mV. A low held value puts a larger drain voltage on M2, and nothing showed droop against the held level or against temperature. The map, once run, also showed droop nearly the same at -40 C as at 85 C, which is ngspice's default gmin of 1e-12 S on the hold node's junctions, not leakage.
     - droop unknown over the range, and the droop row's figure mostly an artefact
     - The droop bench takes the held level as a parameter and sets gmin to 1e-18 S (failure note droop_gmin). At 10, 100, 300 and 700 mV, -40, 27 and 85 C and the three corners, droop is below the bench's 0.1 uV/us resolution at -40 and 27 C and about -0.1 uV/us at 85 C.
     - droop bench (rows droop, droop_stretch), make droop-map
   * - F8
     - The sequencer's Icarus check looked for unknown outputs at one instant under rst_n, while the specification asks for a reset test that fails on any unknown output.
     - an unknown output after reset could pass
     - The sequencer's testbench around the model monitors gate, hold and reset on every change and every clock edge from the first edge of the power-up reset, asserts rst_n off the clock edge at 21 points of every state, and checks the timing table at every edge.
     - seq bench (row sequencer_bench, 321 checks), fault tests/faults/seq_discard_window_short.patch
   * - F9
     - The sequencer's power was counted nowhere, and the channel with its sequencer must stay within 160 uW. With every input toggling on one clock in ten the flow reports 48.0 uW, 164.8 uW with the transistors.
     - channel over its power limit with its logic, if that activity held
     - The flow bench simulates the routed netlist in Icarus over 10 ms of events at 30 kHz and reads its switching into OpenROAD: 28.8 uW at tt and 10 MHz, almost all clock tree and the flip-flops' clock power, so the channel and its sequencer draw 145.6 uW.
     - flow bench (power_uw), power bench (row power), datasheet, Power

Review of the drawn core
------------------------

A clean clone ran CI green on the tree with its core drawn and extracted. Its waveforms, corners.rst and the datasheet were read, and the review found G1 to G8. G2, G4 and G8 concern the benches and are closed below. G1, G3, G6 and G7 concern the loop's window at the fast cold crossing and the smallest pulse under mismatch, and Z1 and Z2 a zero in series with Ch; they are taken up in the next section. G5, the input selector's disturbance of the shaper output, goes with the drawing of the whole channel.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G2
     - Nothing ran the pedestal under mismatch at ff, -40 C and 1.98 V, where the loop's margin falls to 31.9 degrees in one sample, so a sample of low margin could ring at the top and hold a wrong value unseen.
     - unknown held error in part of production
     - 20 samples at 10, 300 and 700 mV there, on the extracted core. Every sample that holds lies within -10.1 to +7.9 mV, inside the 15 mV of the mismatch run, and the held value rises as the margin falls (+7.9 mV at 700 mV in the 31.9 degree sample). The 10 mV pulse is lost in 3 of 20 samples, as at 85 C.
     - make mc-cold, recorded in corners.rst (Held value where the loop's margin is lowest)
   * - G4
     - CI took 32 minutes and 208 CPU-minutes on a clean clone, with the sweep at 11 minutes a corner, func at 9 and six droop runs of about 6.5 minutes for a figure at 0.1 uV/us resolution, and more blocks are to be drawn and extracted.
     - CI over its 30 minutes as the channel is drawn
     - The droop row measures over 10 us, about 1 uV/us of resolution, which serves the 50 uV/us row and the 10 uV/us stretch row. Both configurations with their faults then ran in 12.0 minutes and 79 CPU-minutes on 8 cores, and .ci/run on a clean clone in 15.6 minutes and 94 CPU-minutes, with the deciding benches at their tighter settings (G8). The README gives each bench's minutes.
     - .ci/run on a clean clone, README (Results)
   * - G8
     - At reltol 1e-3 with steps of up to 20 ns, a stop edge set the arm latch while its set input stayed at 0 V, and the channel held a noisy baseline at ff_hot. At reltol 1e-4 with steps of 5 ns or less the same edges left arm below 1 mV.
     - any transient figure that rests on a latch's decision may be wrong
     - Every bench that decides a hold runs at reltol 1e-4 (droop 1e-5) with steps of at most 5 ns, and each was run again at a tenth of reltol and half the step: every figure moved by 0.2% of its limit or less and every decision stayed. A new bench raises stop 25 times with rise low at every corner and counts arm sets and holds. Failure note bench_arm_latch_step.
     - make convergence (convergence.rst), armstop bench (row stop_arming)

Review of the loop's window
---------------------------

The loop's margin at ff, -40 C and 1.98 V, the mismatch samples there and the smallest pulse at ff_hot were taken up together, with the loop bench, the mc bench, the comparator bench and the model bench run on the drawn core for each candidate (corners.rst, Attempts on the drawn core, attempts 11 to 17). Two reviewers who had no part in the design read the specification, the plan and a description of the change, by hand calculation only: the first a keep-alive of four units with a 20:2 mirror (attempt 11), the second a keep-alive of two units (attempt 14). Their findings are V1 to V9, merged where both made them. The landed change, attempt 17, was chosen after both.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The loop's margin rests on the resting mirror current and its mismatch: 44.3 degrees nominal at ff, -40 C and 1.98 V on the drawn core, 31.9 degrees in the worst of 20 samples, 13 under 45.
     - fails loop_stability_cold and loop_stability_mismatch
     - Keep-alive sink of two units on a reference diode of fourteen, about 1.6 times the earlier current (3.4 to 3.7 nA against 2.2 to 2.4 nA, model bench), so the mirror pole rises against the loop's unity gain. On the redrawn core: 47.5 degrees nominal (row loop_stability_cold met), worst sample 36.2 degrees with 6 under 45 (row open). Three units met both rows (45.6 degrees worst) but armed the latch on the channel's own noise at ss_cold (V4).
     - rows loop_stability_cold and loop_stability_mismatch; corners.rst, crossing table
   * - G3
     - The 10 mV pulse was lost in 3 of 20 samples at ff_hot: the arm slope spread by 0.43 in ln, 0.30 of it from the rise stage's pair.
     - fails small_pulse_mismatch
     - Rise pair 4/1 um with 4/2 um loads (eight and four times the area), the reference's single devices made two-by-two series-parallel units, the rise reference at 9.1 nA a unit. 20 of 20 samples hold, within -11.89 to +4.96 mV.
     - row small_pulse_mismatch
   * - G6
     - INL 2.995 mV and pedestal -5.27 mV at ss_cold on the drawn core, against the aims of 2.1 and 5 mV.
     - margin
     - Not changed by this work: the aims need a shorter loop lag at the 700 mV top, which the power row does not fund (Z1). The landed design gives a pedestal of -5.40 mV and an INL of 3.05 mV at ss_cold (signoff run, extracted core).
     - sweep at ss_cold; corners.rst, Margins against the aims
   * - G7
     - 0.26 mV rms of shaper noise for one false hold a second at ss_cold, against an aim of 0.3 mV.
     - margin against baseline noise
     - Not met. A larger keep-alive current brings the rise threshold toward rest, so the arm slope at ss_cold falls: 2.22 mV/us landed against 2.42 before. The estimate at ss_cold is 0.227 mV (model_noise).
     - model_noise at the three corners (make model-runs)
   * - Z1
     - A zero from a resistor in series with Ch adds Rz Ch to the loop's lag, and the 700 mV top at ss_cold is missed by about 9 mV more.
     - fails pedestal
     - No zero was built. The loop's margin came from the resting current instead.
     - sweep at ss_cold, if a zero is ever built
   * - Z2
     - The model charges Ch with i/k and would not know Rz.
     - fails model_agreement
     - No element was added to the loop or the comparator's function. The keep-alive current, the thresholds and the comparator's delays are parameters that the model's block runs measure at each corner, so the model's equations stand.
     - model bench, row model_agreement at the three corners
   * - V1
     - The hold node falls at Ik/Ch from the top until the keep-alive turns off. With four units (8.6 nA) that is 3.8 to 4.8 mV/us, and the 700 mV pedestal at ss_cold passes -8 mV for a delay of 0.7 us or more.
     - fails pedestal at four units
     - The landed keep-alive, about 1.6 times the earlier one, keeps Ik/Ch at 1.5 to 2.0 mV/us. Pedestal at ss_cold -5.40 mV on the drawn core (signoff run).
     - sweep at ss_cold, row pedestal
   * - V2
     - The stop slope, (1 - q) Ik/Ch, comes close to the 10 mV pulse's fastest fall (4.57 mV/us) with four units: 3.78 mV/us at ff_hot in the model bench.
     - a small pulse that never stops
     - Landed stop slope 1.15 to 1.42 mV/us (model bench, ss_cold and ff_hot).
     - row stop_slope; mc bench at ff_hot
   * - V3
     - The reference counts of the four-unit proposal gave a rise threshold of 1.24 times rest rather than the stated 1.8.
     - a threshold at rest
     - Each candidate's ratio was measured by the comparator bench rather than counted: 2.67 times rest at ss_cold landed (median of 40 samples).
     - cmp bench, 40 samples
   * - V4
     - As the rise threshold approaches rest, its mismatch can put it at or below rest, and such a channel arms on baseline noise. With two keep-alive units the comparator bench at ss_cold gave 1.01 times rest in 1 of 40 samples (spread 0.385 in ln), against 1.53 at worst before the change.
     - a fraction of channels holding noise at ss_cold
     - Keep-alive at about 1.6 times rather than twice the earlier current, rise pair and reference chain enlarged, rise reference at 9.1 nA a unit: worst of 40 samples 1.50 times rest, spread 0.267 in ln, against 1.53 before the change. Attempt 13, whose own noise armed the latch at ss_cold, sat at 1.38. No row holds this figure; it is recorded here and in corners.rst.
     - cmp bench at ss_cold, 40 samples (corners.rst)
   * - V5
     - The arm slope's window between noise and the smallest pulse is narrow, and its spread grows as R/(R - 1).
     - lost small pulses or false holds
     - Arm slope 2.22 mV/us at ss_cold and 4.81 mV/us at ff_hot (model bench); the small pulse holds in 20 of 20 samples at ff_hot. The rise persistence is designed at 400 ns; the model bench measures it at each corner (566 ns at ss_cold).
     - row small_pulse_mismatch, row arm_slope, model_noise
   * - V6
     - The margin's spread comes from k at rest on one M2 unit, which a larger resting current does not cut.
     - fails loop_stability_mismatch
     - Open. A 20:2 mirror (attempt 11) added 3.8 fF of wiring on x and gave 39.8 degrees at worst. The row stays in signoff/pending with its best figure.
     - row loop_stability_mismatch
   * - V7
     - The change was shown at one crossing only.
     - margin elsewhere unknown
     - The loop, comparator and function benches were run at every crossing on the redrawn core.
     - corners.rst, crossing table
   * - V8
     - More charge could reach hold when ka falls, and more leakage in hold, if the switch or the sink stack grew.
     - pedestal, droop
     - One keep-alive switch of the earlier size under both sink units, with its middle node lifted as before. Droop 0.1 uV/us at every corner, the row's resolution (row droop); model_agreement -0.76 to -0.85 mV (signoff run).
     - droop row, model bench
   * - V9
     - The model's comparator could arm on any crossing of the threshold, where the transistors need the persistence.
     - false holds over-counted by the model
     - Already in the model: rise is passed on only after risenow has lasted cmp_rise_delay, which the block runs measure at each corner.
     - model bench, row model_agreement

Review of the drawn channel
---------------------------

The buffer, comparator, latch and bias were drawn and the channel assembled (README, Layout). G5, left open above, was taken up with the drawing. The first CI run on the drawn channel took 35 minutes and failed on small_pulse_mismatch; D1 and D2 are what that run and the runs after it showed, and D3 what the stress bench on the whole extracted channel found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G5
     - The input selector disturbs the shaper output through its 1 kohm: the kick bench on the extracted core gave 18.1, 12.8 and 26.1 mV at tt, ss_cold and ff_hot as gate fell, and dips of 576, 443 and 645 mV as gate rose.
     - a shaper output shared with other circuits is disturbed at every hold
     - The pass devices are driven through two inverters of 0.42/0.5 um and the pull-down is 0.42/4 um: 4.55, 3.21 and 8.30 mV as gate falls, and dips of 160, 99 and 222 mV that are back within 1 mV in 5 ns at ff_hot (signoff run, every block extracted). Three attempts, one of them worse, are in the failure note. The dip is not a row; it stands in the pin table.
     - row input_kick; failure note gate_selector_kick
   * - D1
     - With the comparator drawn, 2 of 20 samples lose the 10 mV pulse at ff_hot (20 of 20 with its schematic).
     - lost small pulses in a share of production at hot, fast corners
     - Open. The lost samples rest with x furthest above the rise reference; three attempts on the comparator (corners.rst, Attempts with every block drawn) either leave them lost or bring the rise threshold within 17 mV of rest at ss_cold. The row stays in signoff/pending with its figure.
     - row small_pulse_mismatch
   * - D2
     - CI took 35 minutes on 8 cores with every block extracted: the channel's decks carry about 560 transistors, and the buffer's bench spent 300 s at ff_hot on a transient made stiff by its loop-gain copy's 1 F break capacitor.
     - CI over its 30 minutes
     - The channel's decks use the KLU solver (about a fifth faster; every row's worst figure and range in the signoff run came out as with the default solver, buffer_stability aside at 61.51 against 61.42 deg, whose deck then went back to the default solver), the buffer's deck the default solver and a 1 fF break capacitor for its transient, the comparator's sweep a 0.2 nA step, and CI runs the six block and channel configurations on two cores beside signoff/medhold.toml. The signoff run of signoff/medhold.toml then took 20.1 minutes with the others beside it (README, Results).
     - .ci/run on a clean clone
   * - D3
     - The latch's long delay inverters drove nodes 0.66 V past the rails, 2.64 V across a device at ff_hot.
     - devices overstressed
     - Limited delay stages with their own load, slew pairs on ka and rsth. Open at ff_hot, 2.14 V.
     - rows device_voltage
   * - D4
     - The channel's x wire crossed kmid's strap: 43.7 deg at ff, -40 C, 1.98 V.
     - loop margin under its row
     - x on met4 between its tracks' ends: 45.2 deg.
     - row loop_stability_cold_channel
