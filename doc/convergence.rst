Transient settings
==================

Every bench whose latch decides a hold runs its transient at the settings below. The review of the drawn core found the arm latch set by a stop edge at reltol 1e-3 with steps of up to 20 ns, with its set input at 0 V (failure note bench_arm_latch_step), so these benches were moved to reltol 1e-4 and steps of at most 5 ns. Each deck takes relscale and stepscale, which multiply its reltol and its largest step, and ``make convergence`` runs every such bench at its own settings (build/convergence/own) and at a tenth of reltol with half the step (build/convergence/tight). The model bench passes the two scales to its block decks through the header.

.. list-table:: Settings
   :header-rows: 1

   * - Bench
     - reltol
     - Largest step
     - Other options
   * - func, sweep, mc, pileup, power, armstop
     - 1e-4
     - 5 ns
     -
   * - noise
     - 1e-4
     - 4 ns
     -
   * - droop
     - 1e-5
     - 5 ns
     - vntol 1e-8, abstol 1e-14, gmin 1e-18
   * - model: channel deck
     - 1e-4
     - 5 ns
     -
   * - model: latch, comparator, buffer decks
     - 1e-3
     - 0.2, 2 and 0.2 ns
     -
   * - model: ka deck
     - 1e-5
     - 2 ns
     - vntol 1e-8, abstol 1e-14

Results
-------

A figure is settled when the run at tighter settings moves it by less than 1% of its row's limit and every hold, pk and arm decision is the same. The table below is for the cells before the input selector's change and before the buffer, comparator, latch and bias were drawn (keep-alive of two units on a fourteen-unit reference, rise reference eleven units on five copies); section On the drawn channel gives the check on the present cells. The own settings are the signoff run's figures, and the tight ones come from the same benches at relscale 0.1 and stepscale 0.5, run as ``make convergence`` runs them; the noise bench was run at both settings. All runs are on the extracted core with the other blocks from their schematics. The table gives each row's worst figure over the corners named, the largest change between the own and the tight run over those corners, and that change as a share of the limit.

.. list-table:: Own settings against tighter ones (make convergence)
   :header-rows: 1

   * - Row (bench)
     - Corners
     - Own settings
     - Largest change
     - Share of the limit
   * - function (func)
     - tt, ss_cold, ff_hot
     - -2.199, -5.385, -2.122 mV
     - 0.0008 mV
     - 0.01%
   * - pedestal (sweep)
     - tt, ss_cold, ff_hot
     - -2.345, -5.397, -2.090 mV
     - 0.0008 mV
     - 0.01%
   * - inl (sweep)
     - tt, ss_cold, ff_hot
     - -1.467, 3.046, 0.371 mV
     - 0.0002 mV
     - 0.01%
   * - pileup (pileup)
     - tt, ss_cold, ff_hot
     - 0, 0, 0 mV
     - 0
     - 0
   * - power (power)
     - tt
     - 116.900 uW
     - 0.002 uW
     - 0.001%
   * - droop, 85 C, 1.62 and 1.98 V (droop)
     - tt, ss_cold, ff_hot
     - 0.1 uV/us in all six
     - 0.1 uV/us at ss_cold, 1.62 V
     - 0.2% (1% of the stretch row)
   * - pedestal_mismatch (mc, 300 mV, samples 1 to 8)
     - ss_cold
     - -16.202 to 8.637 mV
     - 0.0004 mV
     - 0.003%
   * - small_pulse_mismatch (mc, 10 mV, samples 1 to 8)
     - ff_hot
     - -11.893 to 4.962 mV, every sample holds
     - 0.090 mV (sample 8), every sample holds
     - 0.6%
   * - stop_arming (armstop)
     - tt, ss_cold, ff_hot
     - 0 of 31 stop edges, arm at most 0.196 mV
     - 0, arm within 0.001 mV
     - 0
   * - model_agreement (model)
     - tt, ss_cold, ff_hot
     - -0.844, -0.851, -0.756 mV
     - 0.0042 mV
     - 0.2%
   * - arm_slope, stop_slope (model)
     - tt, ss_cold, ff_hot
     - 3.480, 2.216, 4.814 and 1.303, 1.153, 1.417 mV/us
     - 0
     - 0

The noise bench at ff_hot on the present cells counted 2 stop edges in its 200 us of shaper noise and 34 with the channel's own noise added, at its own settings and at the tight ones alike, and no rise, pk or hold in either. The tight mc run at ss_cold also ran the 10 mV pulse there (samples 1 to 8, -16.07 to 3.34 mV, every sample holds), which has no own-settings run to compare with. The largest change, 0.09 mV on a 10 mV pulse at ff_hot, is 0.6% of its row's limit, so every figure is settled by the rule above and every hold, pk and arm decision is the same.

The earlier table of this check, on the cells before the keep-alive change, gave changes of 0.0011 mV or less for every held value and the same decisions; its noise bench at ff_hot counted 19 and 103 stop edges at the own settings and 19 and 102 at the tight ones.

A first tight run at 0.4 of the step failed twice in the simulator, which is why the check uses half the step. The function bench at ff_hot stopped with "time reversal in Icarus Shim VPI", which d_cosim reports when ngspice rejects a step that the cosimulated sequencer has already taken, and the model bench's buffer deck stopped with "timestep too small" at the last point of its 1 us run at all three corners. Every other figure of that run lies within 0.0002 mV of the half-step run.

On the drawn channel
--------------------

The present cells, with every block drawn and extracted, the latch's delay stages and slew pairs, the input selector's slow drivers and the KLU solver, were checked on the benches that decide holds in CI's rows, at relscale 0.1 and stepscale 0.5:

::

   signoff sim signoff/medhold.toml func sweep armstop pileup --corner tt,ss_cold,ff_hot --samples 0 --at relscale=0.1 --at stepscale=0.5 -j 4
   signoff sim signoff/medhold.toml mc --corner ff_hot --at a1=0.01 --samples 8 --at relscale=0.1 --at stepscale=0.5 -j 8

Each figure that a bench prints was compared with the same figure of the signoff run of signoff/medhold.toml in CI on a clean clone of commit 58fc3ee, which carries the same cells.

- func at tt and ff_hot, sweep, pileup and armstop at the three corners: every hold, pk, arm set and false set is the same. The largest change of a held value or pedestal is 0.0022 mV (func, ff_hot, the 30 mV pulse), of a row's worst figure 0.0009 mV (pedestal, ss_cold), 0.01 % of its limit, and of the arm latch's peak in armstop 0.0018 mV (0.1385 against 0.1403 mV, tt).
- mc, 10 mV at ff_hot, samples 1 to 8: sample 7 holds nothing at both settings, and the other seven hold within 0.0026 mV of their signoff figures.
- func at ss_cold: at the tight settings ngspice printed two errors "time reversal in Icarus Shim VPI" at 71.5 us, which d_cosim reports when ngspice rejects a step that the cosimulated sequencer has already taken, and signoff counts the run as failed. The same happened on the cells before the latch's change, also at stepscale 0.45. The transient ran on to its end at 150 us; bench/post.py, run by hand on that run's waveforms, finds the same six holds and its held values within 0.0009 mV of the signoff run's. That reading is outside signoff.

The channel bench (row channel_hold) and the stress bench (rows device_voltage) of signoff/channel.toml were run again from the folders of the channel configuration in the CI run of commit 15e09bb, which draws x on met4 between the comparator and the core, with reltol 1e-5 and steps of at most 2.5 ns in place of their own 1e-4 and 5 ns, with signoff's start-up file, and the stress runs measured by bench/stress.py as in signoff. Each channel run held its 300 mV pulse and set pk as at its own settings, within -2.3086, -0.8650 and -0.5953 mV against -2.3086, -0.8645 and -0.5983 mV at tt, ss_cold and ff_hot, a change of 0.04 % of the 8 mV limit at most. Each stress run held and reset as at its own settings. The largest voltage rose by about 2 mV at each corner, to 1.9655, 1.8640 and 2.1450 V against 1.9633, 1.8620 and 2.1426 V, because the finer steps resolve the overshoot peaks a little better, so device_voltage stays met and device_voltage_ff_hot open. The loop bench of that configuration is an AC analysis and decides nothing.

Not run again on the present cells: power, droop, the model bench, the noise bench and the 300 mV mc at ss_cold, which section Results covers on the earlier cells, and the kick bench, whose settings (reltol 1e-4, steps of at most 2 ns) are fixed in its deck and were not tightened.

Against the old settings
------------------------

The same benches at reltol 1e-3 and 20 ns steps (``signoff run signoff/medhold.toml --only spec`` on the tree before the change) differ from the new settings by at most 0.17 mV in a single held value (func, ff_hot, the 30 mV pulse) and by at most 0.059 mV in a row's worst figure (inl at ff_hot, 0.291 mV against 0.349 mV, 1.7% of its limit). The hold decisions were the same. The latch's flip is rare at the old settings, so agreement on these runs does not make them safe, and the tighter settings stay. They cost about twice the CPU time of the old ones (section Results of the README gives each bench's minutes).
