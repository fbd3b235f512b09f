Corners, crossings and margins
==============================

The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The specification's ranges also allow the crossings below, which were run once for each block outside CI. bench/crossings.toml adds them as corners to the channel's configuration, and each figure comes from

::

   signoff sim bench/crossings.toml BENCH --corner NAME --samples 0

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_hv
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ss_hot_lv
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_hot_lv
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_cold_hv
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_cold_lv
     - ff
     - 1.62 V
     - -40 C
     - low
   * - tt_cold
     - tt
     - 1.8 V
     - -40 C
     - typical
   * - tt_hot
     - tt
     - 1.8 V
     - 85 C
     - typical
   * - ss_cold_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_highrc
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ff_cold_highrc
     - ff
     - 1.98 V
     - -40 C
     - high

First cut
---------

The first cut, on its schematic with estimated wire loads, before any change below. The gate bench gives the gate's smallest Gm and its ratio over 0.5 to 1.2 V with x held at vdd - 0.5 V, the cmp bench the rise and stop thresholds as multiples of the resting mirror current, the loop and buf benches the worst phase margin over 0.5 to 1.2 V, and the func bench the worst held error of its pulses.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate Gm min, ratio
     - Cmp rise, stop
     - Loop margin, unity gain
     - Buffer margin
     - Func error
   * - tt
     - 212 uS, 1.13
     - 5.1, 0.32
     - 52.4 deg, 1.1 to 1.3 MHz
     - 77.1 deg
     - 0.62 mV
   * - ss_cold
     - 222 uS, 1.07
     - 3.9, 0.25
     - 52.1 deg
     - 93.0 deg
     - -4.10 mV
   * - ff_hot
     - 211 uS, 1.06
     - 6.4, 0.44
     - 84.0 deg, 0.28 to 0.38 MHz
     - 65.9 deg
     - 1.93 mV
   * - ss_cold_hv
     - 245 uS, 1.13
     - 5.0, 0.30
     - 44.3 deg
     - 79.5 deg
     - -0.48 mV
   * - ss_hot_lv
     - 178 uS, 1.20
     - 4.7, 0.31
     - 75.1 deg, 0.53 to 0.61 MHz
     - 90.6 deg
     - -2.77 mV
   * - ff_hot_lv
     - 184 uS, 1.15
     - 5.1, 0.36
     - 83.9 deg, 0.28 to 0.38 MHz
     - 72.9 deg
     - 1.06 mV
   * - ff_cold_hv
     - 251 uS, 1.10
     - 5.6, 0.34
     - 40.5 deg (missed), 1.6 to 1.9 MHz
     - 63.6 deg
     - 1.17 mV
   * - ff_cold_lv
     - 235 uS, 1.08
     - 4.3, 0.27
     - 47.0 deg
     - 72.4 deg
     - -1.45 mV
   * - tt_cold
     - 241 uS, 1.11
     - 4.6, 0.29
     - 46.0 deg
     - 75.8 deg
     - -0.84 mV
   * - tt_hot
     - 192 uS, 1.14
     - 5.4, 0.36
     - 79.7 deg, 0.42 to 0.55 MHz
     - 78.0 deg
     - 1.12 mV
   * - ss_cold_lowrc
     - as ss_cold
     - 3.9, 0.25
     - 47.0 deg
     - 82.2 deg
     - -2.03 mV
   * - ff_hot_highrc
     - as ff_hot
     - 6.4, 0.44
     - 84.9 deg, 0.20 to 0.34 MHz
     - 75.5 deg
     - 2.00 mV
   * - ff_cold_highrc
     - as ff_cold_hv
     - 5.6, 0.34
     - 45.3 deg
     - 72.4 deg
     - 0.90 mV

Only the loop missed a row there (40.5 degrees at ff_cold_hv), and every hot corner showed the loss of loop gain at rest that the failure note core_mirror_gain_hot explains. The gate and comparator benches hold no resistor or capacitor of the kit, so the crossings that differ only in passives repeat a corner.

Final design
------------

The design as landed: I0 about 2.7 uA, mirror units 1.12/0.35 um, an LVT input selector, a 22 uA tail with the NMOS tail at 5:4, and a 0.30 pF Miller capacitor in the buffer. The gate, cmp and buf benches run on the schematics, the loop and func benches on the extracted core with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate Gm min, ratio
     - Cmp rise, stop
     - Loop margin (extracted)
     - Buffer margin
     - Func error (extracted)
   * - tt
     - 159 uS, 1.20
     - 4.4, 0.28
     - 50.8 deg
     - 80.9 deg
     - -2.14 mV
   * - ss_cold
     - 172 uS, 1.15
     - 3.8, 0.25
     - 52.7 deg
     - 96.9 deg
     - -5.26 mV
   * - ff_hot
     - 146 uS, 1.21
     - 4.8, 0.34
     - 55.0 deg
     - 69.8 deg
     - -2.04 mV
   * - ss_cold_hv
     - 183 uS, 1.21
     - 4.5, 0.28
     - 48.5 deg
     - 82.7 deg
     - -2.21 mV
   * - ss_hot_lv
     - 145 uS, 1.12
     - 4.2, 0.28
     - 57.1 deg
     - 94.7 deg
     - -4.31 mV
   * - ff_hot_lv
     - 140 uS, 1.17
     - 4.2, 0.30
     - 56.2 deg
     - 77.1 deg
     - -1.96 mV
   * - ff_cold_hv
     - 181 uS, 1.27
     - 4.6, 0.28
     - 44.3 deg (missed)
     - 67.2 deg
     - -0.94 mV
   * - ff_cold_lv
     - 180 uS, 1.15
     - 3.8, 0.25
     - 47.1 deg
     - 76.3 deg
     - -1.92 mV
   * - tt_cold
     - 179 uS, 1.21
     - 4.2, 0.26
     - 47.8 deg
     - 79.3 deg
     - -1.58 mV
   * - tt_hot
     - 146 uS, 1.17
     - 4.5, 0.30
     - 55.9 deg
     - 81.9 deg
     - -1.45 mV
   * - ss_cold_lowrc
     - as ss_cold
     - 3.8, 0.25
     - 47.3 deg
     - 86.6 deg
     - -2.69 mV
   * - ff_hot_highrc
     - as ff_hot
     - 4.8, 0.34
     - 59.7 deg
     - 78.9 deg
     - -3.75 mV
   * - ff_cold_highrc
     - as ff_cold_hv
     - 4.6, 0.28
     - 49.5 deg
     - 75.4 deg
     - -1.43 mV

The three locked corners come from `signoff run signoff/medhold.toml` (loop, buf, func) and from the same `signoff sim` command (gate, cmp). The loop's unity gain at rest now lies between 0.83 and 1.60 MHz at every corner and crossing on the extracted core, hot ones included, against 0.20 to 0.61 MHz at the hot ones in the first cut. At ff_cold_hv the loop's margin is 51.8 degrees on the core's schematic and 44.3 degrees on the extracted core, so the row loop_stability_cold, which holds that crossing, is open in signoff/pending with that figure. Every other crossing keeps 47 degrees or more on the extracted core.

The first cut's ss_cold_hv margin of 44.3 degrees above was also under 45. The final design has 48.5 degrees there on the extracted core.

Margins against the aims
------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Aim
     - Best figure
     - Where, netlist and run
   * - Transistor power at tt
     - 130 uW or less
     - 116.8 uW, met
     - worst of tracking, holding and a 700 mV event, extracted core, signoff run
   * - Loop phase margin, every corner and crossing
     - 55 deg or more
     - 44.3 deg at ff_cold_hv, missed (47.1 to 59.7 deg elsewhere, 50.8 deg at tt)
     - extracted core, loop bench
   * - Buffer phase margin, every corner and crossing
     - 66 deg or more
     - 67.2 deg at ff_cold_hv, met
     - schematic, buf bench
   * - Pedestal, every corner
     - within ±5 mV
     - -5.27 mV at ss_cold, missed by 0.27 mV (-3.71 mV on the core's schematic)
     - extracted core, sweep
   * - INL, every corner
     - within ±2.1 mV
     - 2.995 mV at ss_cold, missed (2.72 mV on the core's schematic)
     - extracted core, sweep

The loop margin, pedestal and INL aims pull against one another through the gate's tail. The recorded attempts, each on the schematic unless stated, were these (loop margin worst over the corners and crossings, pedestal and INL at ss_cold):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Loop margin
     - Pedestal, INL at ss_cold
   * - 1
     - I0 2 uA, 1.12/0.35 mirror units, 24 uA tail, 3:2 NMOS tail
     - 47.7 deg (ff_cold_hv), 54.2 at tt
     - -7.62 mV, 2.61 mV
   * - 2
     - as 1 with the NMOS tail at 1:1 and smaller pair-load mirrors
     - 40.2 deg at 0.8 V (ss_cold_lowrc)
     - -3.22 mV, 2.79 mV
   * - 3
     - as 1 with the NMOS tail at 5:4
     - 45.9 deg (ss_cold_lowrc)
     - -4.51 mV, 3.06 mV
   * - 4
     - as 3 with a 26 uA tail
     - 43.9 deg (ss_cold_lowrc)
     - -4.01 mV, 2.78 mV
   * - 5
     - as 3 with the LVT selector
     - 48.4 deg (ff_cold_hv), 54.2 at tt
     - -2.77 mV, 2.46 mV
   * - 6
     - as 5, extracted core
     - 41.4 deg (ff_cold_hv), 48.0 at tt
     - -5.27 mV (at 22 uA, below), 2.995 mV
   * - 7
     - as 5 with a 20 uA tail
     - 53.8 deg at ff_cold_hv
     - -6.44 mV, 3.36 mV
   * - 8
     - as 5 with a 20 uA tail and the NMOS tail at 1:1
     - 51.1 deg at ff_cold_hv, Gm ratio 1.39 (over 1.3)
     - not run
   * - 9
     - as 5 with a 22 uA tail (landed)
     - 51.8 deg at ff_cold_hv on the schematic, 44.3 deg extracted
     - -3.71 mV, 2.72 mV; -5.27 mV, 2.995 mV extracted

Attempts 1 to 8 ran from scratch copies of the cells through `signoff sim` with the crossing corners; attempt 9 is the landed tree. A lower tail buys margin at about 2 degrees per microampere but costs the 700 mV pedestal at ss_cold, where the gate runs close to its sink limit. The rest of the loop's margin goes to the capacitance of x, which rose by 8 fF from the schematic to the extracted core, and to the buffer's own phase. A faster buffer would cost about 14 uW.

Mismatch
--------

Every sample's figure is in build/signoff/medhold/spec/values.csv after a signoff run.

.. list-table::
   :header-rows: 1

   * - Row
     - Samples
     - Spread
     - Result
   * - pedestal_mismatch, 300 mV at ss_cold
     - 40
     - -11.81 to 7.84 mV, mean -1.83 mV, sigma 4.48 mV
     - 40 of 40 within 15 mV, met
   * - small_pulse_mismatch, 10 mV at ff_hot
     - 20
     - -5.31 to 5.34 mV over 17 samples, 3 samples hold nothing
     - open
   * - loop_stability_mismatch, ff at -40 C and 1.98 V
     - 20
     - 31.9 to 64.9 deg, mean 44.1 deg, sigma 9.8 deg, 13 samples under 45 deg
     - open

The spread of the loop's margin comes from the mirror ratio at rest. M2 is one 1.12/0.35 um unit in weak inversion, so its threshold mismatch moves ln k by about 0.3 when cold, and the ratio of the mirror pole to the loop's unity gain goes as k squared. The same unit sets the current that reaches hold against the rise reference, which is why three samples never arm on the smallest pulse (failure note cmp_small_pulse_mismatch). Both rows stay open until the ratio rests on more than one output unit.

Attempts at the mismatch rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt below changed the cells in a scratch copy of the tree and ran the rows' own runs on the core's schematic, since the drawn core was not redrawn for them: ``signoff sim signoff/medhold.toml loop --corner ff_hot --at temp=-40 --samples 20 --schematic`` (loop_stability_mismatch, and loop_stability_cold from the nominal sample) and ``signoff sim signoff/medhold.toml mc --corner ff_hot --at a1=0.01 --samples 20 --schematic`` (small_pulse_mismatch). The landed design, run the same way, is the baseline. The false-hold figure is the largest shaper noise for one false hold a second at tt from the model_noise bench of the tree that the attempts started from, whose estimate then used the hold node's slope rather than the noise at x (0.40 mV rms for the baseline in that form). The loop's margins on the schematic lie about 7.5 degrees above the extracted core's.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Loop, nominal and worst of 20 (deg), samples under 45
     - 10 mV pulse, samples held, spread
     - Cost
   * - baseline
     - landed cells
     - 51.8, 38.4, 5
     - 19 of 20, -6.28 to 6.79 mV
     - false-hold limit 0.40 mV
   * - 1
     - M2 as two series pairs of units in parallel (same ratio, four times the area)
     - 42.4, 33.7, 13
     - 20 of 20, -6.22 to 6.81 mV
     - the extra gate area on x costs 9 degrees nominal
   * - 2
     - M2 at 2.24/0.7 um (same W/L, four times the area)
     - 86.0, 84.2, 0
     - 20 of 20, -9.09 to 5.02 mV
     - M2's drain conductance drops the ratio: pedestal -216 mV and INL 63 mV at ss_cold
   * - 3
     - Ik 4 nA (the core's keep-alive sink 10:2)
     - 61.4, 48.1, 0
     - 20 of 20, -6.57 to 6.44 mV
     - arm slope 2.47 mV/us, false-hold limit 0.22 mV
   * - 4
     - Ik 4 nA and a rise reference of four units
     - 61.5, 49.8, 0
     - 18 of 20, -6.80 to 6.41 mV
     - false-hold limit 0.40 mV, but two small pulses lost
   * - 5
     - rise comparator's input pair at 2/1 um instead of 1/0.5 um, for less offset
     - 49.9, 37.6, 6
     - 19 of 20, -6.27 to 6.77 mV
     - not run beyond the two rows
   * - 6
     - attempt 5 and a rise reference of eleven units on four copies (7.3 nA a unit)
     - 49.7, 38.2, 6
     - 20 of 20, -6.24 to 6.81 mV
     - false-hold limit 0.33 mV
   * - 7
     - attempt 5, Ik 4 nA in the core, and a rise reference of eleven units on five copies
     - 59.4, 47.3, 0
     - 19 of 20, -7.03 to 6.46 mV
     - false-hold limit 0.32 mV
   * - 8
     - as 7, with the rise comparator's pair at 4/1 um
     - 57.1, 45.0, 0
     - 20 of 20, -7.01 to 6.45 mV
     - false-hold limit 0.32 mV
   * - 9
     - as 8, with Ik's doubling taken in the bias block (a second output unit of the keep-alive reference) rather than in the core
     - 57.0, 43.9, 1
     - 20 of 20, -6.68 to 6.31 mV
     - pedestal -3.86 mV and INL 2.81 mV at ss_cold, power 117.1 uW at tt, false-hold limit 0.33 mV

A larger M2 alone either loads x (attempt 1) or loses the ratio to its own drain conductance (attempt 2). A larger keep-alive current raises the resting mirror current, which moves the mirror pole up and the ratio at rest toward moderate inversion, so its mismatch matters less. Alone (attempt 3) it meets both rows on the schematic, with a worst sample of 48.1 degrees and every small pulse held, but the rise threshold then sits only 2.47 mV/us above rest and the false-hold limit falls to 0.22 mV rms, below the 0.3 mV of shaper noise that the noise and spectrum runs assume. With the rise reference raised to keep that limit near 0.32 mV, the worst sample falls to 43.9 to 47.3 degrees (attempts 7 to 9). On the extracted core, which adds about 8 fF to x and loses about 7.5 degrees, these would leave the worst sample between about 36 and 41 degrees, so loop_stability_mismatch stays out of reach without a lower capacitance at x or a faster buffer. small_pulse_mismatch is met on the schematic by attempts 6, 8 and 9. Attempt 9 changes only the bias and comparator schematics, so it needs no new drawing, but it has not yet been run on the extracted core, at the other corners or through the noise estimate of the landed tree, and it is not landed. Both rows stay open with their figures from the landed design.
