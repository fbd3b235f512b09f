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

The design as landed: I0 about 2.7 uA, mirror units 1.12/0.35 um, an LVT input selector, a 22 uA tail with the NMOS tail at 5:4, a 0.30 pF Miller capacitor in the buffer, and, since attempt 17 below, a keep-alive sink of two units on a fourteen-unit reference (3.4 to 3.7 nA), a rise stage with a 4/1 um pair and 4/2 um loads, and the rise reference at eleven units on five copies. The cmp and func benches were run on the landed cells and the loop bench on the redrawn, extracted core, with the other blocks as schematics. The gate and buffer cells did not change, and their columns repeat the earlier runs of the gate and buf benches on those cells.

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
     - 3.12, 0.26
     - 53.7 deg
     - 80.9 deg
     - -2.20 mV
   * - ss_cold
     - 172 uS, 1.15
     - 2.61, 0.22
     - 55.7 deg
     - 96.9 deg
     - -5.39 mV
   * - ff_hot
     - 146 uS, 1.21
     - 3.51, 0.31
     - 54.8 deg
     - 69.8 deg
     - -2.12 mV
   * - ss_cold_hv
     - 183 uS, 1.21
     - 3.18, 0.25
     - 51.6 deg
     - 82.7 deg
     - -2.27 mV
   * - ss_hot_lv
     - 145 uS, 1.12
     - 3.00, 0.25
     - 58.8 deg
     - 94.7 deg
     - -4.42 mV
   * - ff_hot_lv
     - 140 uS, 1.17
     - 3.01, 0.27
     - 57.0 deg
     - 77.1 deg
     - -2.03 mV
   * - ff_cold_hv
     - 181 uS, 1.27
     - 3.27, 0.25
     - 47.5 deg
     - 67.2 deg
     - -0.99 mV
   * - ff_cold_lv
     - 180 uS, 1.15
     - 2.65, 0.22
     - 50.4 deg
     - 76.3 deg
     - -1.97 mV
   * - tt_cold
     - 179 uS, 1.21
     - 2.92, 0.23
     - 51.0 deg
     - 79.3 deg
     - -1.62 mV
   * - tt_hot
     - 146 uS, 1.17
     - 3.26, 0.28
     - 57.1 deg
     - 81.9 deg
     - -1.51 mV
   * - ss_cold_lowrc
     - as ss_cold
     - 2.61, 0.22
     - 50.7 deg
     - 86.6 deg
     - -2.77 mV
   * - ff_hot_highrc
     - as ff_hot
     - 3.51, 0.31
     - 59.4 deg
     - 78.9 deg
     - -3.84 mV
   * - ff_cold_highrc
     - as ff_cold_hv
     - 3.27, 0.25
     - 52.5 deg
     - 75.4 deg
     - -1.48 mV

The three locked corners come from `signoff run signoff/medhold.toml` (loop, func) and from ``signoff sim signoff/medhold.toml cmp``; the crossings from ``signoff sim bench/crossings.toml BENCH --corner NAME --samples 0``. The loop's unity gain at rest lies between 0.87 and 1.67 MHz at every crossing on the extracted core. Every corner and crossing now keeps 47.5 degrees or more, lowest at ff_cold_hv, the crossing of row loop_stability_cold, against 44.3 degrees before the keep-alive change. On the core's schematic that crossing gives 53.5 degrees, so the drawn core still costs about 6 degrees there. The comparator's rise threshold lies at 2.61 to 3.51 times rest and its stop threshold at 0.22 to 0.31 times rest over the corners and crossings, against 3.8 to 4.8 and 0.25 to 0.34 before.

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
     - 116.9 uW, met
     - worst of tracking, holding and a 700 mV event, extracted core, signoff run
   * - Channel with its sequencer at tt
     - 160 uW or less
     - 145.7 uW, met
     - power bench and flow bench (28.8 uW), signoff run
   * - Loop phase margin, every corner and crossing
     - 55 deg or more
     - 47.5 deg at ff_cold_hv, missed (50.4 to 59.4 deg elsewhere, 53.7 deg at tt)
     - extracted core, loop bench (section Final design)
   * - Buffer phase margin, every corner and crossing
     - 66 deg or more
     - 67.2 deg at ff_cold_hv, met
     - schematic, buf bench (cell unchanged since that run)
   * - Pedestal, every corner
     - within ±5 mV
     - -5.40 mV at ss_cold, missed by 0.40 mV (-3.79 mV on the core's schematic)
     - extracted core, sweep, signoff run; schematic core, ``signoff sim ... sweep --schematic``
   * - INL, every corner
     - within ±2.1 mV
     - 3.05 mV at ss_cold, missed (2.77 mV on the core's schematic)
     - extracted core, sweep, signoff run
   * - Shaper noise for one false hold a second, every corner
     - 0.3 mV rms or more
     - 0.23 mV rms at ss_cold, missed (0.37 at tt, 0.55 at ff_hot); 0.26 mV rms before the keep-alive change
     - model_noise bench, an estimate from .noise by Rice's formula

The loop margin, pedestal and INL aims pull against one another through the gate's tail, and the loop margin and the false-hold aim through the keep-alive current (section Attempts on the drawn core). The recorded attempts on the gate's tail, each on the schematic unless stated, were these (loop margin worst over the corners and crossings, pedestal and INL at ss_cold):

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
     - -16.54 to 8.58 mV, mean -0.81 mV, sigma 4.77 mV
     - 39 of 40 within 15 mV, met (at least 95%)
   * - small_pulse_mismatch, 10 mV at ff_hot
     - 20
     - -12.06 to 5.05 mV, every sample holds
     - met
   * - loop_stability_mismatch, ff at -40 C and 1.98 V
     - 20
     - 36.7 to 61.3 deg, mean 47.1 deg, sigma 5.7 deg, 7 samples under 45 deg
     - open

The sample outside 15 mV at ss_cold (sample 6, -16.54 mV) tracks the pulse's rise 61 mV behind the input 0.5 us before the peak and 25 mV behind at the peak, so its loop is slow on the steep part of the pulse, where the gate runs near its largest current; rise, stop and the latch act at the expected times (waveforms of that sample's deck read). Changing the number of devices changes every sample's draw, so the samples of this run are not those of the earlier table (40 of 40 within -11.81 to 7.84 mV).

The spread of the loop's margin comes from the mirror ratio at rest. M2 is one 1.12/0.35 um unit in weak inversion, so its threshold mismatch moves ln k by about 0.3 when cold, and the ratio of the mirror pole to the loop's unity gain goes as k squared. The same unit sets the current that reaches hold against the rise reference. Before attempt 17 three samples never armed on the smallest pulse (failure note cmp_small_pulse_mismatch), and the attempts below show that the rise stage's input pair weighed more than M2 in that row.

Held value where the loop's margin is lowest
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mc bench ran 20 mismatch samples at ff, -40 C and 1.98 V, the crossing of loop_stability_mismatch, with pulses of 10, 300 and 700 mV (``make mc-cold``, extracted core, reltol 1e-4 and 5 ns steps, on the landed design of attempt 17). Pedestals are in mV. The margins are the worst over the input range of the same sample numbers in the loop bench of the signoff run.

   ======  ===========  ==========  ==========  ==========
   Sample  Margin, deg  10 mV       300 mV      700 mV
   ======  ===========  ==========  ==========  ==========
   1       39.4         -4.98       -5.03       -1.63
   2       44.2         0.90        1.01        9.25
   3       45.6         -1.66       -1.80       0.88
   4       48.0         4.34        4.06        7.43
   5       48.8         0.80        0.78        5.42
   6       60.8         -13.87      -15.26      -12.61
   7       46.4         4.55        4.42        8.90
   8       45.2         -0.91       -1.14       2.36
   9       41.8         -0.70       -0.90       3.21
   10      48.0         0.80        0.27        -0.88
   11      54.6         -2.77       -3.47       -1.55
   12      39.4         -3.64       -3.75       -6.52
   13      55.3         -8.28       -9.12       -7.53
   14      50.2         -3.72       -4.28       -2.95
   15      39.4         -0.14       -0.10       5.14
   16      49.0         -0.61       -0.90       0.98
   17      50.9         -4.19       -4.46       2.40
   18      51.5         2.82        2.46        1.33
   19      46.4         1.96        1.83        1.69
   20      36.2         1.44        1.13        -4.10
   ======  ===========  ==========  ==========  ==========

Every sample holds every pulse, the 10 mV one included. At 700 mV every sample holds within -12.61 to +9.25 mV. At 300 mV every sample but one holds within -9.12 to +4.42 mV. Sample 6 holds -15.26 mV there, 0.26 mV outside the 15 mV of the specification's mismatch run, and about -14 mV at every amplitude. It is the sample of highest margin (60.8 deg), and its error is nearly the same at every amplitude, as an offset's would be. The same sample number at ff_hot holds -11.89 mV on the 10 mV pulse, and in attempt 16 it rested 11.4 mV below the input before the pulse (waveforms read); that is the gate's and buffer's mismatch rather than the loop's dynamics. The mismatch run that the specification names, at ss_cold, holds 39 of 40 samples within 15 mV (row pedestal_mismatch met). ``make mc-cold`` exits with an error because of sample 6.

The held value at 700 mV still rises as the margin falls, less steeply than before: the samples under 40 deg hold -6.5 to +5.1 mV there. Changing the number of devices changes each sample's draw, so these samples are not those of the table that this one replaces (the design before the change, where samples 3, 7 and 14 lost the 10 mV pulse and every sample that held stayed within -10.08 to +7.92 mV).

Attempts at the mismatch rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was a scratch copy of the cells, run from a copy of the tree with

::

   signoff sim signoff/medhold.toml loop --corner ff_hot --at temp=-40 --samples 20 --schematic -j 2
   signoff sim signoff/medhold.toml mc --corner ff_hot --at a1=0.01 --samples 20 --schematic -j 2
   signoff sim signoff/medhold.toml model_noise --corner tt --schematic

and, for the nominal cost, the sweep bench at ss_cold and the power bench at tt with ``--samples 0``. The loop run also gives the nominal margin at ff, -40 C and 1.98 V. Attempts that leave the core alone (6, 9 and 10) were also run without ``--schematic``, on the core as drawn. The false-hold figure is the largest shaper rms for one false hold a second from model_noise, an estimate from .noise by Rice's formula with the comparator's persistence, and the aim is 0.3 mV or more. Its block runs came from the model's parameter script, which is not yet part of this tree. Changing the number of devices changes each sample's draw, so a sample number names a different draw in each attempt.

The loop's margin in a sample follows the mirror ratio at rest k and the keep-alive current Ik. Over the landed design's 20 samples (schematic core, operating point of each loop deck) the margin fits 49.9 + 33.0 ln(k/7.9) + 15.4 ln(Ik/2.14 nA) degrees within 3.0 degrees rms, with a spread of 0.19 in ln k and 0.20 in ln Ik. Nominally k is 7.9 there, not 10, because of M2's larger Vsd.

For the small pulse the figure that matters is the arm slope, M2's current above Ik at the rise threshold. It was found per sample from the cmp bench's set-up at ff_hot (schematic, DC sweep of the current drawn from x), and the mismatch of one group of devices at a time was removed through the kit's mult instance parameter, which scales only the mismatch term. The table gives the spread of the per-sample change in ln of the arm slope.

.. list-table::
   :header-rows: 1

   * - Devices without mismatch
     - Landed design
     - Attempt 7
   * - none (spread of ln of the arm slope)
     - 0.43
     - 0.27
   * - rise stage of the comparator
     - 0.32 (input pair 0.30, loads 0.13)
     - 0.20
   * - M2
     - 0.19
     - 0.23
   * - rise reference chain and its bias
     - 0.14
     - 0.13
   * - keep-alive chain
     - 0.03
     - 0.05

The results on the schematic core follow. Loop margins are in degrees, and the small pulse's spread is the held error of the samples that hold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Loop mismatch, worst, below 45 deg (nominal)
     - Small pulse, holds, spread
     - Nominal cost
   * - landed
     - none
     - 38.4, 5 of 20 (51.8)
     - 19 of 20, -6.28 to 6.79 mV
     - false hold 0.398 mV at 3.59 mV/us, pedestal -3.71 mV and INL 2.72 mV at ss_cold, 116.9 uW
   * - 1
     - M2 as two series pairs of 1.12/0.35 units
     - 33.7, 13 of 20 (42.4)
     - 20 of 20, -6.22 to 6.81 mV
     - loop margin -9.4 deg (failure note Output unit of the mirror enlarged for matching)
   * - 2
     - M2 one 2.24/0.7 device
     - 84.2, 0 of 20 (86.0, unity gain 0.26 MHz)
     - 20 of 20, -9.09 to 5.02 mV
     - k at rest 66, pedestal -216 mV and INL 63 mV at ss_cold
   * - 3
     - Ik 4 nA, two keep-alive sink units
     - 48.1, 0 of 20 (61.4)
     - 20 of 20, -6.57 to 6.44 mV
     - false hold 0.218 mV at 2.47 mV/us, missed
   * - 4
     - as 3, rise reference four units at 10 nA
     - 49.8, 0 of 20 (61.5)
     - 18 of 20, -6.80 to 6.41 mV
     - false hold 0.404 mV at 3.61 mV/us
   * - 5
     - rise stage input pair 2/1
     - 37.6, 6 of 20 (49.9)
     - 19 of 20, -6.27 to 6.77 mV
     - false hold 0.395 mV at 3.57 mV/us
   * - 6
     - as 5, rise reference eleven units at 7.3 nA
     - 38.2, 6 of 20 (49.7)
     - 20 of 20, -6.24 to 6.81 mV
     - false hold 0.331 mV at 3.15 mV/us
   * - 7
     - as 6 with Ik 4 nA in the core, rise reference at 9.1 nA
     - 47.3, 0 of 20 (59.4)
     - 19 of 20, -7.03 to 6.46 mV
     - false hold 0.321 mV at 3.07 mV/us
   * - 8
     - as 7 with the rise stage input pair 4/1
     - 45.0, 0 of 20 (57.1)
     - 20 of 20, -7.01 to 6.45 mV
     - false hold 0.323 mV at 3.08 mV/us
   * - 9
     - as 8 with Ik doubled in the bias (a second keep-alive reference unit) and not in the core
     - 43.9, 1 of 20 (57.0)
     - 20 of 20, -6.68 to 6.31 mV
     - false hold 0.326 mV at 3.09 mV/us, pedestal -3.86 mV and INL 2.81 mV at ss_cold, 117.1 uW
   * - 10
     - as 9 with Ik 6 nA, rise reference at 10.9 nA, stop reference at 2.5 nA a unit
     - not run
     - not run
     - not run

The rise reference densities are per replica unit. Attempts 6, 9 and 10 leave the core alone, so they were also run on the core as drawn, which stands for the design as signoff would judge it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Loop mismatch, worst, below 45 deg (nominal)
     - Small pulse, holds, spread
     - False hold at tt
   * - landed
     - 31.9, 13 of 20 (44.3)
     - 17 of 20, -5.31 to 5.34 mV
     - 0.386 mV at 3.57 mV/us
   * - 6
     - not run (42.8)
     - 20 of 20, -5.30 to 5.27 mV
     - not run
   * - 9
     - 39.0, 6 of 20 (51.8)
     - 20 of 20, -5.74 to 4.60 mV
     - 0.320 mV at 3.08 mV/us
   * - 10
     - 43.4, 1 of 20 (58.1)
     - 16 of 20, -5.98 to 2.77 mV
     - 0.313 mV at 3.02 mV/us

The locked rows that attempt 9 can move were run at the three corners on the core as drawn (loop, sweep, func and pileup with ``--samples 0``, power at tt, the mc bench at ss_cold with 40 samples, model_noise).

.. list-table::
   :header-rows: 1

   * - Row
     - tt, landed and attempt 9
     - ss_cold, landed and attempt 9
     - ff_hot, landed and attempt 9
   * - function
     - -2.14, -2.30 mV
     - -5.26, -5.42 mV
     - -2.04, -2.18 mV
   * - pedestal
     - -2.28, -2.43 mV
     - -5.27, -5.43 mV
     - -2.01, -2.15 mV
   * - inl
     - -1.51, -1.43 mV
     - 3.00, 3.09 mV
     - 0.29, 0.45 mV
   * - pileup
     - 0, 0 mV
     - 0, 0 mV
     - 0, 0 mV
   * - loop_stability
     - 50.8, 57.0 deg
     - 52.7, 59.3 deg
     - 55.0, 57.3 deg
   * - loop_stability_cold (at -40 C)
     -
     -
     - 44.3, 51.8 deg
   * - arm and stop slope
     - 3.57 and 0.80, 3.08 and 1.89 mV/us
     - 2.42 and 0.71, 1.94 and 1.63 mV/us
     - 4.71 and 0.87, 4.21 and 2.16 mV/us
   * - false hold, largest shaper rms
     - 0.386, 0.320 mV
     - 0.276, 0.206 mV
     - 0.511, 0.433 mV

Power at tt is 117.0 uW with attempt 9 on the core as drawn, and 40 of 40 samples of the 300 mV pulse at ss_cold hold within 15 mV (-12.55 to 7.76 mV). The landed design's false-hold figure at ss_cold is already under 0.3 mV, and attempt 9 lowers it further because its arm slope is lower at every corner. The keep-alive current of attempt 9 lets the hold node fall at Ik/Ch of 2.6 mV/us at ff_hot, against 1.3 mV/us landed and 1 mV/us in the loop design (block runs of model_noise on the core as drawn), and that shows in the pedestal above.

A shorter persistence was not run as an attempt. At the landed arm slope the false-hold estimate at tt stays at 0.3 mV or more down to about 350 ns (Rice's formula on the landed schematic's .noise at tt), while the comparator's rise stage asserted for 264 to 352 ns in the failing samples of attempts 4, 5 and 7 and not at all in the landed design's one (risenow saved in copies of those samples' decks). A shorter persistence therefore saves few of them.

Attempts 1 to 10 left the following picture. The small pulse row can be met without redrawing the core. Most of the arm slope's spread comes from the rise stage's input pair, and a larger pair with the rise reference moved toward rest (attempt 6, or attempt 9) holds every sample on the core as drawn. The false-hold estimate at tt sets how far the reference can move, and a larger pair costs about 2 degrees of loop margin for each quadrupling of its area, through its gate on x.

The loop row is out of reach with these changes on the core as drawn. Attempt 8 meets it on the schematic core at 45.0 degrees with no margin, and attempt 9, the same circuit with one device moved to the bias, misses it there by 1.1 degrees in one sample. On the core as drawn the best worst sample is 39.0 degrees (attempt 9) or 43.4 degrees (attempt 10), and attempt 10 loses four small pulses, because the larger Ik widens the arm slope's spread. A larger M2 cuts the spread of k only at the cost of x's load or, in a series stack, of phase (attempts 1 and 2). A larger k from more M1 units was not run. It would cost the 700 mV pedestal and INL at ss_cold through the loop's time constant k Ch/Gm, and the INL there is already 3.00 mV of 3.5 mV on the core as drawn.

Attempts on the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempts 11 to 17 each changed the cells and, where the core changed, the table of layout/medhold_core.py, and were run on the redrawn and extracted core with

::

   signoff sim signoff/medhold.toml loop --corner ff_hot --at temp=-40 --samples 20 -j 6
   signoff sim signoff/medhold.toml mc --corner ff_hot --at a1=0.01 --samples 20 -j 6
   signoff sim signoff/medhold.toml model --corner ss_cold
   signoff sim signoff/medhold.toml cmp --corner ss_cold --samples 40 -j 8

The loop's margin at ff, -40 C and 1.98 V is the nominal figure and the worst of 20 samples with the number under 45 degrees. The arm slope is the model bench's block-run figure at ss_cold and, where run, ff_hot. The rise ratio is the comparator bench's rise threshold over the resting current, the median and the least of 40 mismatch samples at ss_cold, which shows how near rest the threshold can fall. The keep-alive is given as output units over reference diode units on the 20 nA reference.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Loop, nominal and worst (under 45)
     - Small pulse, ff_hot
     - Arm slope, ss_cold and ff_hot
     - Rise ratio at ss_cold
   * - previous design
     - keep-alive 1:10, rise reference five units on two copies, stop sink ten in series
     - 44.3, 31.9 (13)
     - 17 of 20
     - 2.42, 4.71 mV/us
     - 3.83, least 1.53
   * - 11
     - M2 two units and M1 twenty, keep-alive 4:10, rise pair 4/1 with 4/2 loads, rise reference fifteen units on four copies, stop sink six in series
     - 55.4, 39.8 (3)
     - 20 of 20, -6.52 to 3.13 mV
     - 0.77, 2.88 mV/us
     - not run
   * - 12
     - keep-alive 3:10, rise reference thirteen units on six copies, stop sink three in series
     - 61.6, 47.2 (0)
     - 19 of 20; sample 8 never raises rise, its pair's offset over 23 mV
     - 1.06 mV/us at ss_cold
     - not run
   * - 13
     - as 12 with a 2/1 rise pair
     - 60.0, 45.6 (0)
     - 20 of 20, -6.10 to 8.30 mV
     - 1.05, 2.96 mV/us; the channel's own noise arms the latch more than once a second at ss_cold (model_noise)
     - not run
   * - 14
     - keep-alive 2:10, rise reference eleven units on five copies, stop sink five in series
     - 55.5, 35.2 (2)
     - 20 of 20, -4.16 to 5.87 mV
     - 1.94, 4.20 mV/us; false hold at ss_cold 0.183 mV
     - 2.00, least 1.01
   * - 15
     - as 14 with the rise pair 4/1 and 4/2 loads, and the keep-alive and replica references' single devices as two-by-two series-parallel units
     - not run
     - not run
     - not run
     - 1.99, least 1.18
   * - 16
     - as 15 with the keep-alive 2:14, rise reference twelve units on five copies, stop sink seven in series
     - 47.4, 36.7 (7)
     - 20 of 20, -12.06 to 5.05 mV
     - 1.92, 4.25 mV/us; false hold at ss_cold 0.180 mV
     - 2.41, least 1.39
   * - 17 (landed)
     - as 16 with the rise reference at eleven units on five copies
     - 47.5, 36.2 (6)
     - 20 of 20, -11.89 to 4.96 mV
     - 2.22, 4.81 mV/us; false hold at ss_cold 0.227 mV
     - 2.67, least 1.50

Attempt 11 also added 3.8 fF of drawn wiring to x (11.7 fF against 7.9 fF), because the mirror's row doubled in length. Attempts 12 and 13 meet both loop rows and attempt 13 the small pulse row too, but the arm slope at ss_cold falls to about 1 mV/us and the channel's own noise arms the latch there (failure note keepalive_arm_threshold_cold). Attempt 14 keeps the arm slope but leaves the rise threshold at 1.01 times rest in one of 40 samples at ss_cold; such a channel would arm on baseline noise. Attempt 15 cuts the rise ratio's spread from 0.385 to 0.256 in ln. Attempt 16 lowers the keep-alive to about 1.6 times the earlier one (3.4 to 3.7 nA in the model bench's block runs, against 2.2 to 2.4 nA), and attempt 17 raises the rise reference by a tenth, so that the lowest of 40 samples keeps its threshold at 1.50 times rest, against 1.53 before the change and 1.38 in attempt 13, whose own noise armed the latch. In the 10 mV samples that hold furthest from zero (-12.06 mV in attempt 16, -11.89 mV in 17, sample 6 both times) the loop rests 11.4 mV below the input before the pulse arrives, the offset of that sample's gate and buffer (waveforms read).

The three loop rows and the rise threshold's distance from rest pull against one another through the keep-alive current: the loop's margin grows by about 16 degrees for each doubling of Ik, while the arm slope (R - 1) Ik/Ch has to stay within about 2 to 5 mV/us over the corners, so R falls toward 1 as Ik rises, and the spread of ln R then reaches rest. That spread is 0.26 at best here; by the decomposition above, what the larger pair and loads leave is mostly M2 and the reference chain, which was not measured again for attempts 16 and 17. The landed attempt 17 meets loop_stability_cold and small_pulse_mismatch. loop_stability_mismatch stays open with 36.2 degrees in the worst sample. Meeting it without the rest-arming tail needs the rise threshold referred to the channel's own resting current, for example x sampled at rest, which was not attempted.

Attempts with every block drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the buffer, comparator, latch and bias drawn and extracted as well as the core, the signoff run of signoff/medhold.toml (before the change to the KLU solver) held the 10 mV pulse at ff_hot in 18 of 20 samples: samples 7 and 20 hold nothing. With the comparator from its schematic the same row held 20 of 20 (attempt 17 above). The extracted netlists draw their mismatch from other devices in another order (the rise pair and the loads stand as two fingers each, and the dummies draw too), so sample 7 of one run is not sample 7 of the other; what the two runs share is the spread.

The 20 run folders of that run were run again with ngspice's start-up file from signoff (without it, in ngspice's default compatibility mode, sample 7 does hold), saving x, the rise reference and the rise stage's output. Before the pulse, x rests 60.7 to 101.4 mV above the rise reference (mean 76.9 mV, standard deviation 11.9 mV). The two samples that fail rest highest but one: sample 7 at 101.4 mV, where the pulse takes x only 2.7 mV past the reference and rise never asserts, and sample 20 at 93.0 mV, where x passes by 9.2 mV and rise lasts 0.17 us, short of its persistence. Sample 8 rests at 91.2 mV and holds, with rise lasting 0.48 us. The spread of the resting level is the spread of the resting current through the single M2 unit and the keep-alive, the same spread that holds loop_stability_mismatch open.

Attempts 18 to 20 were run on copies of those run folders with the comparator's extracted netlist edited by hand, at ff_hot with a1 = 0.01 and at ss_cold to 9.5 us, where the resting level was read at 9.4 us for the 40 samples of the pedestal_mismatch row. At ss_cold the resting level of the landed cells lies 37.3 to 83.5 mV above the rise reference (mean 55.0 mV, standard deviation 10.4 mV).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Small pulse, ff_hot
     - Rest above the rise reference at ss_cold, least and mean of 40
   * - 18
     - the eleven rise reference diodes 1.4255 um wide instead of 1.12 um, as fourteen units would be
     - samples 7 and 20 still hold nothing; the resting level moved 2.3 mV at ff_hot
     - 40.4 and 57.8 mV: it moved away from rest, not toward it (cause not found; the width is not a stand-in for more units in these models)
   * - 19
     - the persistence halved: the filter's MIM 4.45 um square instead of 6.3 um
     - samples 7 and 20 still hold nothing: rise never asserts in 7 and lasts 0.17 us in 20
     - not changed (DC)
   * - 20
     - fourteen rise reference units instead of eleven, the three added after the comparator's other devices
     - 20 of 20, -5.35 to 3.76 mV; the resting level 41.5 to 83.0 mV above the reference, mean 61.2 mV
     - 16.9 and 42.4 mV

Attempt 20 meets the row at ff_hot, but at ss_cold it brings the rise threshold within 16.9 mV of rest in one sample of 40, where the landed cells keep 37.3 mV, and the false-hold estimate at ss_cold already misses its aim with the landed threshold (datasheet, section Noise and false holds). The channel's own noise at x is 29 to 36 mV rms, so such a sample would arm on noise. It was not landed. small_pulse_mismatch stays open in signoff/pending with the landed figure. Both mismatch rows need the resting current's spread cut, or the rise threshold referred to the channel's own resting current, as the section above says.

Attempts on the channel's wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row loop_stability_cold_channel of signoff/channel.toml runs bench/loop_channel.py on the whole extracted channel at ff, -40 C and 1.98 V. On the channel as first assembled, with x on one straight met2 wire at the height of the two x tracks, it gave 43.67, 47.08 and 49.00 degrees at 0.5, 0.85 and 1.2 V (``signoff sim signoff/channel.toml loop --corner ff_hot --at temp=-40``). The same deck on the extracted blocks wired as cells/medhold.spice, without the wiring between them, gave 46.30 degrees at 0.5 V.

The loss was found at 0.5 V in copies of that run's deck, run by hand. The channel's transistors with the blocks' capacitances in place of the channel's gave 46.31 degrees, so the whole loss lies in the wiring's capacitance. With the channel's capacitances put back for the pairs of one net at a time, those of x alone gave 43.66 degrees, and those of every other net left the margin within 0.25 degrees of 46.31. Of the pairs of x, that to kmid alone gave 44.05 degrees: 0.235 fF in the channel and none in the core alone, where the straight wire crossed the met1 strap of the keep-alive switch's middle node between the core's edge and the start of its x track. kmid follows hold through the switch, so the coupling feeds x forward to hold, at about 1 degree for every 0.1 fF. x's 0.34 fF more to ka cost 0.2 degrees, and 0.26 fF more to vss 0.17 degrees.

The mend is one change, x taken off the tracks' height and over the straps on met4; its variants were run the same way at 0.5 V before the landed one went through the signoff run:

.. list-table::
   :header-rows: 1

   * - x between the comparator and the core
     - Margin at 0.5 V
     - x's capacitance beyond the blocks'
   * - straight met2 at the tracks' height (as first assembled)
     - 43.67 deg
     - 1.66 fF, 0.235 fF of it to kmid
   * - met4 0.4 um wide over the mirror row's top ring, met3 drops in the gap and at the core's track
     - 44.97 deg
     - 2.55 fF more to the rails; kmid none above 0.005 fF
   * - met4 0.4 um wide at the tracks' height, via stacks in the gap and at the core's track
     - 45.15 deg
     - 1.96 fF, 0.04 fF of it to kmid
   * - the same, 0.3 um wide
     - 45.21 deg
     - not read
   * - met4 0.3 um wide, 0.8 um above the tracks' height, via stack in the gap
     - 45.22 deg
     - 2.10 fF, 0.024 fF of it to kmid
   * - the same, the via stack on the end of the comparator's x track (landed)
     - 45.23, 48.52 and 50.35 deg at 0.5, 0.85 and 1.2 V (signoff run signoff/channel.toml)
     - 2.08 fF, 0.024 fF of it to kmid

What the landed wire still costs, 1.1 degrees below the blocks' 46.3, is x's added capacitance to the rails (0.50 fF to vdd, 0.92 fF to vss), ka (0.33 fF), ibg and rsth. Any wire from the comparator to the core's x track crosses the straps and risers of xkl, xrl and xpx05, which stand in the mirror row between the core's edge and its first x column; a wire much shorter than this one needs that row reordered in the core, which was not attempted. The change touches only layout/medhold.py, so signoff/medhold.toml, which runs on the leaf blocks, is not moved by it, loop_stability_mismatch and small_pulse_mismatch included: in the CI run of f699ed9 its worst sample gave 31.92 degrees and 18 of 20 samples held the 10 mV pulse, and every row's figure came out as in the CI run of 58fc3ee.
