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
     - func bench (pulse p3, 1 us before a hold ends, must give no hold), cosim bench and the Icarus check of the sequencer (discard)
   * - R5
     - A 40-clock normal hold ends before the pile-up pulse arrives 5 us into it, so that pulse is tracked and held instead.
     - fails pileup
     - Normal hold of 100 clocks, so the pulse peaks 7 us into it. The pileup bench runs in normal mode.
     - pileup bench (row pileup)
   * - R6
     - Tester count 0 is undefined, and counts under 30 end the hold on a 700 mV tail, which is then held again.
     - tester sequence breaks
     - The tester hold lasts the larger of count and 100 clocks.
     - Icarus check of the sequencer (counts 0, 1, 300 and 65535), cosim bench (count 300)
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
     - func bench (p5 starts 2.1 us and p8 2.0 us before a settle ends, so that p8 peaks as reset falls, and the 100 mV pulses p6 and p9 after them must be held), Icarus check and cosim bench (stop time-out)
   * - R12
     - After baseline noise leaves vout a millivolt above vin, the mirror is off and stop is high when a pulse arrives. x falls through the stop and rise thresholds within about 35 ns. If stop releases later than rise asserts, the latch arms and sets at once and holds a few millivolts.
     - wrong held value
     - Rise sets the arm flag only while stop is low, and the armed flag reaches the set gate about 25 ns late, so that a stop still falling as rise arms cannot set the latch.
     - func bench (pulse p7 arrives while vout sits 3 mV above vin after a fast baseline drop), every corner
