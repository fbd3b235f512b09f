# medhold

medhold is a positive-pulse peak detect and hold channel in SKY130 for a gamma-ray spectroscopy readout chip. It captures the peak of 2 us semigaussian shaper pulses from 10 mV to 700 mV above a 0.5 V baseline and holds it for the channel's ADC, at 1.62 to 1.98 V and -40 to 85 C, with 1.8 V devices only.

The hold loop is a rectifying current mirror with a dynamic keep-alive. While the channel tracks, a transconductance gate compares the input with the buffered hold voltage and pulls current from the diode side of a PMOS mirror, whose output charges a MIM hold capacitor. A keep-alive sink of about 3.5 nA keeps the mirror conducting, so the loop follows the input both ways. A comparator on the mirror's gate arms a latch when the mirror current rises well above rest, and sets it when the current falls below a quarter of rest after the peak. The latch then switches the keep-alive off and pulls the mirror's gate to vdd, so only leakage acts on the held value. A SystemVerilog sequencer takes the latch's flag, raises hold for the ADC and resets the channel.

```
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
```

| block | file | what it is |
|---|---|---|
| medhold_gate | cells/medhold_gate.spice | input selector and constant-Gm gate: LVT PMOS and NMOS pairs on one steered 22 uA tail, difference formed at two diode nodes, cascoded sink into x |
| medhold_mirror | cells/medhold_mirror.spice | standard-Vt PMOS mirror 10:1, keep-alive sink of two units on a 14-unit reference switched by ka, reset stack, pull-up of x |
| medhold_core | cells/medhold_core.spice | gate, mirror and the 2.02 pF MIM hold capacitor |
| medhold_buf | cells/medhold_buf.spice | unity-gain buffer, constant-gm complementary input, class-A output, Miller compensated |
| medhold_cmp | cells/medhold_cmp.spice | two 1 uA comparators on x against replica diodes at about 2.4 times and a quarter of the resting mirror current, the rise stage with an 8 times larger pair; rise is passed on after 400 ns |
| medhold_latch | cells/medhold_latch.spice | arm flag and reset-dominant peak latch, ka and rsth drivers |
| medhold_bias | cells/medhold_bias.spice | mirrors from the 2 uA bench current, keep-alive reference by ratio |
| medhold | cells/medhold.spice | the channel (vdd vss vin vout ibias gate reset pk stop) |
| medhold_seq | rtl/medhold_seq.sv | sequencer: CLEAR 10, SETTLE 30, TRACK, HOLD 100 clocks (tester mode: the larger of count and 100) |

## Results

The figures below are from `signoff run signoff/medhold.toml` on the tree that carries this README. medhold_core is simulated from its extracted layout (Magic, capacitance only), and the buffer, comparator, latch and bias from their schematics with junction areas and estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Rows marked schematic core repeat a bench on the core's schematic, which carries no wiring since the core is drawn (`signoff sim signoff/medhold.toml BENCH --schematic`). Every bench whose latch decides a hold runs at reltol 1e-4 with steps of at most 5 ns, and doc/convergence.rst shows that tighter settings move no figure by more than 0.6% of its limit and change no hold decision, on these cells.

| row | limit | tt | ss_cold | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| function_tt, held minus peak, worst | ±8 mV | -2.20 mV | | | extracted core | func |
| function, held minus peak, worst | ±8 mV | -2.20 mV | -5.39 mV | -2.12 mV | extracted core | func |
| pedestal, 10 to 700 mV, worst | ±8 mV | -2.35 mV | -5.40 mV | -2.09 mV | extracted core | sweep |
| pedestal, schematic core | ±8 mV | -2.31 mV | -3.79 mV | | schematic | sweep |
| inl, endpoint fit | ±3.5 mV | -1.47 mV | 3.05 mV | 0.37 mV | extracted core | sweep |
| inl, schematic core | ±3.5 mV | -1.46 mV | 2.77 mV | | schematic | sweep |
| pedestal_mismatch, share within 15 mV | at least 0.95 | | 0.975 (39 of 40) | | extracted core | mc |
| droop at 85 C, 1.62 and 1.98 V | 50 uV/us | 0.1, 0.1 uV/us | 0.1, 0.1 uV/us | 0.1, 0.1 uV/us | extracted core | droop |
| pileup shift | 1 mV | 0.00 mV | 0.00 mV | 0.00 mV | extracted core | pileup |
| power, worst of tracking, holding and a 700 mV event | 160 uW | 116.9 uW | | | extracted core | power |
| loop_stability, phase margin | at least 45 deg | 53.7 deg | 55.7 deg | 54.8 deg | extracted core | loop |
| loop_stability, schematic core | at least 45 deg | 58.8 deg | 60.8 deg | 60.1 deg | schematic | loop |
| buffer_stability, phase margin | at least 60 deg | 80.9 deg | 96.9 deg | 69.8 deg | schematic | buf |
| model_agreement, model's held value minus the transistors', 300 mV | ±2 mV | -0.84 mV | -0.85 mV | -0.76 mV | model and extracted core | model |
| arm_slope, hold node's slope at which rise arms | 0 to 9.25 mV/us | 3.48 mV/us | 2.22 mV/us | 4.81 mV/us | block runs, extracted core | model |
| stop_slope, hold node's falling slope at which stop rises | 0 to 4.6 mV/us | 1.30 mV/us | 1.15 mV/us | 1.42 mV/us | block runs, extracted core | model |
| sequencer_bench, failures | 0 | 0 of 321 checks | | | RTL and model | seq |
| sequencer_slack, slow and fast corners, 5% derate | at least 0 ns | 0.145 ns | | | routed netlist | flow |
| sequencer_routing, violations | 0 | 0 | | | routed netlist | flow |
| stop_arming, arm sets and holds on 31 stop edges with rise low | 0 | 0 | 0 | 0 | extracted core | armstop |
| loop_stability_cold (ff, -40 C, 1.98 V) | at least 45 deg | | | 47.5 deg | extracted core | loop |
| loop_stability_cold, schematic core | at least 45 deg | | | 53.5 deg | schematic | loop |
| loop_stability_mismatch (same crossing, 20 samples) | at least 45 deg | | | worst 36.2 deg, 6 below, open | extracted core | loop |
| small_pulse_mismatch (10 mV, 20 samples) | ±15 mV | | | 20 of 20 hold, -11.89 to 4.96 mV | extracted core | mc |
| pedestal_typical_stretch | ±3 mV | -2.35 mV | | | extracted core | sweep |
| droop_stretch | 10 uV/us | 0.1 uV/us | 0.1 uV/us | 0.1 uV/us | extracted core | droop |

Every row of the specification is met at every corner, the transistor rows on the extracted core. The droop bench's 10 us window resolves about 1 uV/us, so its figures say only that droop is well below that. The droop map's 100 us window gave about -0.1 uV/us at 85 C on the design before the keep-alive change (doc/datasheet.rst). stop_arming, loop_stability_cold and small_pulse_mismatch, rows of the project's own, are met. loop_stability_mismatch is not, and signoff/pending carries it with its figure: the mirror ratio at rest rests on a single M2 unit whose mismatch moves the loop's margin as its square, and a keep-alive large enough to cover that spread brings the comparator's rise threshold close enough to rest that mismatch can put it there (doc/corners.rst, attempts 11 to 17). With its sequencer (28.8 uW from the flow, at the switching of a gate-level run) the channel draws 145.7 uW at tt. doc/datasheet.rst gives every figure with its run, the model's records, noise, droop against level and temperature, and overload, and doc/corners.rst the crossings of the specification's ranges and the margins against the aims.

The run of both configurations took 14.0 minutes on 8 cores, of which the table rows took 11.2 minutes and the four faults 1.6 minutes. .ci/run on a clean clone with an empty HOME, tests included, took 13.0 minutes on the same 8 cores (exit 0, pytest 137 passed, sequencer bench 0 failures), with the same figures. Each bench's time below is summed over its runs in that signoff run of signoff/medhold.toml, from the times of each run folder's first and last file, with eight runs sharing the 8 cores. ngspice runs on one thread, so for a deck it is close to CPU time. The model bench runs two block decks at a time, and the flow runs OpenROAD, so their figures are elapsed time.

| bench | runs | minutes |
|---|---|---|
| mc | 60 | 26.8 |
| sweep | 3 | 14.1 |
| func | 3 | 12.1 |
| droop | 6 | 5.4 |
| loop | 24 | 5.2 |
| armstop | 3 | 5.1 |
| pileup | 3 | 4.5 |
| model | 3 | 3.1 |
| seq | 1 | 1.7 |
| flow | 1 | 1.5 |
| power | 1 | 1.4 |
| buf | 3 | 0.3 |

## Layout

layout/medhold_core.py draws medhold_core with klayout.db, and `make layout` writes build/layout/medhold_core.gds. The device table at the top of the script gives each device's size, its unit and finger counts, its nets and its row, and one string for each row gives the order of its fingers, so a change of size or unit count is an edit of that table. The picture below is made by the same script (`make layout-picture`).

![medhold_core as drawn](doc/medhold_core_layout.png)

Devices stand in rows, each inside its own tap ring (ntap in n-well on vdd, ptap on vss). Every source, drain and gate is strapped on met1 to a met2 track of its net in a channel above or below its row, and met3 risers join the tracks of one net. A diode's poly bar lies below its row, where its drain straps cross it on the way to their track. The PMOS and NMOS input pairs are ABBA quads with dummies at the row ends, the steering device xps shares the PMOS pair's source diffusion, and the mirror's ten M1 units lie five on each side of M2, with a dummy at each end. The keep-alive's two sink units stand between the two halves of their fourteen-unit reference diode. Ch is one 31.6 by 31.6 um MIM plate, bottom plate on vss, and hold runs on met4 from M2 and the keep-alive and reset switches to one corner of its top plate.

x is the loop's critical node, and its wiring is kept to one minimum-width met2 track, widened only at its vias. The xpx units (the stacked pair xpx04 and xpx05 shares one inner column), xpu, M1 and M2 stand together in the mirror's PMOS row, and xc1 has a small row of its own beside it on the same baseline, so that the track runs straight on to its drain. That row stands over Ch and takes vss from the bottom plate. Other risers keep 2 um from the x track and its straps, and the rail columns of the mirror row strap upwards, so that nothing crosses x on its way to a rail. M2's hold column stands 1 um from the last x column of the M1 half beside it, to keep the coupling between x and hold low.

The cell is 82.0 by 102.4 um. signoff/core.toml judges the drawn core alone: no error in the kit's KLayout deck or in Magic's full rules, an LVS match, and one row from bench/core.sp, the gate's transconductance at 0.5, 0.85 and 1.2 V in the core, with x at the voltage that the core's own mirror gives it. Its fault (tests/faults/layout_dummy_on_x.patch) draws the mirror's right end dummy as an eleventh M1 unit, and LVS must catch it.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| core_gm_ratio, largest over smallest transconductance | at most 1.3 | 1.137 | 1.107 | 1.199 |

Wiring capacitance from Magic (signoff extract, tt):

| node | wiring | largest coupling to a supply | largest coupling to a signal |
|---|---|---|---|
| x | 7.87 fF | 5.54 fF to vdd | 0.68 fF to ibg |
| hold | 10.19 fF | 7.72 fF to vss | 0.76 fF to ibk |

x and hold couple by 0.23 fF. The longer keep-alive row lengthens hold's track to its switches, which added 2.3 fF to hold; Ch is 2 pF, so it costs nothing the rows can see. The loop loses about 1 deg of phase margin for every 2 fF on x, and about 0.5 deg for every 0.1 fF between x and hold.

## Use

The tools are ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts with the sky130hd platform (at $FLOW_HOME), Python 3 with numpy and pytest (matplotlib for `make plots`), and `signoff`, the project's sign-off command, which the project needs and does not contain. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the channel at tt, from power-up through nine pulses, and print what it held (peak_mv_N, held_mv_N, err_mv_N):

    make run

Run the tests (measurement scripts, noise generator, the sequencer's testbench around the model and its synthesis check):

    make test

`make seq-bench` runs the sequencer's testbench alone (bench/seq/run.sh). It drives the real-number model with CR-RC⁴ pulses, lets the model's pk and stop drive the sequencer, and checks every state length against the timing table, the held output, the discard window, the stop time-out, tester counts and asynchronous resets in every state. It prints its failures and checks as `failures = N` and `checks = M`, and signoff judges failures in the row sequencer_bench.

The real-number model (model/medhold_model.sv) takes its parameters from block runs at the corner (bench/model_params.py and the decks in bench/model/), and the model bench compares it with the transistors on a 300 mV pulse (`signoff sim signoff/medhold.toml model --corner tt`). `make model-runs` runs the model's 70-amplitude linearity, a 4 ms spectrum and the false-hold estimate from .noise at the three corners, `make droop-map` runs droop against the held level and temperature, and `make plots` remakes the datasheet's plots from those runs and `make plots-runs`. `make model-params` rewrites the sequencer bench's parameter file from the block runs at tt. `make flow` takes the sequencer through the stock OpenROAD flow (flow/run.sh).

`make convergence` runs every bench whose latch decides a hold at its own transient settings and at a tenth of reltol with half the step, for doc/convergence.rst, and `make mc-cold` runs the mc bench under mismatch at ff, -40 C and 1.98 V at 10, 300 and 700 mV, for doc/corners.rst.

`make signoff` runs every check at every corner on both configurations (signoff/medhold.toml and signoff/core.toml), as CI does (.ci/run), and `make noise` runs the two noise benches. bench/crossings.toml adds the crossings of the specification's ranges as corners for single runs outside CI (`signoff sim bench/crossings.toml BENCH --corner NAME --samples 0`). Decks are in bench/, and `signoff sim signoff/medhold.toml BENCH --corner tt` runs one of them.

## Documents

- doc/datasheet.rst: the channel as a reference manual, with every row at every corner and the run that made it
- doc/design_review.rst: the review of the plan (R1 to R12), of the first cut (F1 to F9), of the changed core (R13 to R17), of the drawn core (G2, G4, G8) and of the loop's window (G1, G3, G6, G7, Z1, Z2, V1 to V9), with the run that covers each finding
- doc/corners.rst: the crossings of the specification's ranges, the margins against their aims, and the mismatch spreads
- doc/noise.rst: baseline noise and the channel's own noise
- doc/convergence.rst: the transient settings of the benches that decide a hold, and their convergence check
- doc/failures/: one note for each design failure met, with its cause and fix
- doc/medhold_core_layout.png: the drawn core, made by layout/medhold_core.py
- doc/plot_*.png: the datasheet's plots, made by doc/plots.py
- signoff/pending: every row and part that is not met or not built yet
