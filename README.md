# medhold

medhold is a positive-pulse peak detect and hold channel in SKY130 for a gamma-ray spectroscopy readout chip. It captures the peak of 2 us semigaussian shaper pulses from 10 mV to 700 mV above a 0.5 V baseline and holds it for the channel's ADC, at 1.62 to 1.98 V and -40 to 85 C, with 1.8 V devices only.

The hold loop is a rectifying current mirror with a dynamic keep-alive. While the channel tracks, a transconductance gate compares the input with the buffered hold voltage and pulls current from the diode side of a PMOS mirror, whose output charges a MIM hold capacitor. A keep-alive sink of about 2 nA keeps the mirror conducting, so the loop follows the input both ways. A comparator on the mirror's gate arms a latch when the mirror current rises well above rest, and sets it when the current falls below a quarter of rest after the peak. The latch then switches the keep-alive off and pulls the mirror's gate to vdd, so only leakage acts on the held value. A SystemVerilog sequencer takes the latch's flag, raises hold for the ADC and resets the channel.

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
| medhold_gate | cells/medhold_gate.spice | input selector and constant-Gm gate: LVT PMOS and NMOS pairs on one steered 30 uA tail, difference formed at two diode nodes, cascoded sink into x |
| medhold_mirror | cells/medhold_mirror.spice | standard-Vt PMOS mirror 10:1, keep-alive sink switched by ka, reset stack, pull-up of x |
| medhold_core | cells/medhold_core.spice | gate, mirror and the 2.02 pF MIM hold capacitor |
| medhold_buf | cells/medhold_buf.spice | unity-gain buffer, constant-gm complementary input, class-A output, Miller compensated |
| medhold_cmp | cells/medhold_cmp.spice | two 1 uA comparators on x against replica diodes at 4.5 times and a quarter of the resting mirror current; rise is passed on after 400 ns |
| medhold_latch | cells/medhold_latch.spice | arm flag and reset-dominant peak latch, ka and rsth drivers |
| medhold_bias | cells/medhold_bias.spice | mirrors from the 2 uA bench current, keep-alive reference by ratio |
| medhold | cells/medhold.spice | the channel (vdd vss vin vout ibias gate reset pk stop) |
| medhold_seq | rtl/medhold_seq.sv | sequencer: CLEAR 10, SETTLE 30, TRACK, HOLD 100 clocks (tester mode: the larger of count and 100) |

## Results

Every figure below is from the schematic with junction areas and estimated wire loads (the channel's configuration does not use the drawn core yet), made by `signoff run signoff/medhold.toml` on the tree that carries this README. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| function_tt, held minus peak, worst | ±8 mV | 0.62 mV | | | func |
| function, held minus peak, worst | ±8 mV | 0.62 mV | -4.10 mV | 1.93 mV | func |
| pedestal, 10 to 700 mV, worst | ±8 mV | -1.01 mV | -5.70 mV | 1.97 mV | sweep |
| inl, endpoint fit | ±3.5 mV | -1.14 mV | -2.65 mV | 1.16 mV | sweep |
| pedestal_mismatch, share within 15 mV | at least 0.95 | | 1.00 (40 of 40) | | mc |
| droop at 85 C, 1.62 and 1.98 V | 50 uV/us | 0.58, 0.32 uV/us | 0.73, 0.54 uV/us | 0.08, 0.37 uV/us | droop |
| pileup shift | 1 mV | 0.00 mV | 0.00 mV | 0.00 mV | pileup |
| power, worst of tracking and holding | 160 uW | 150.4 uW | | | power |
| loop_stability, phase margin | at least 45 deg | 52.4 deg | 52.1 deg | 84.0 deg | loop |
| buffer_stability, phase margin | at least 60 deg | 77.1 deg | 93.0 deg | 65.9 deg | buf |
| pedestal_typical_stretch | ±3 mV | -1.01 mV | | | sweep |
| droop_stretch | 10 uV/us | 0.58 uV/us | 0.73 uV/us | 0.37 uV/us | droop |

The droop row names the extracted core, so its figures stand for the schematic only until the core is drawn. The rows of the real-number model, the sequencer's own bench and its flow have no bench yet. All of these are listed in signoff/pending, with the other parts still to be built.

### First-cut figures at tt against the budgets

| quantity | budget | first cut at tt | run |
|---|---|---|---|
| pedestal, systematic | 6.5 mV, worst corner | -1.01 mV (-5.70 mV at ss_cold) | signoff run, sweep |
| INL | ±3.5 mV | -1.14 mV | signoff run, sweep |
| power, analog | 126 uW (70 uA) | 150.4 uW (84 uA) | signoff run, power |
| gate current | 36 uA | about 61 uA | gate bench at tt |
| gate Gm over 0.5 to 1.2 V | 200 uS, max/min at most 1.3 | 212 to 240 uS, 1.13 | gate bench at tt |
| loop unity gain | 1.6 MHz | 1.12 to 1.32 MHz | signoff run, loop |
| loop phase margin | at least 45 deg | 52.4 deg | signoff run, loop |
| buffer unity gain | 5 times the loop's, 8 MHz | 10.3 to 12.2 MHz | signoff sim buf at tt |
| buffer phase margin | at least 60 deg | 77.1 deg | signoff run, buf |
| droop at 85 C, schematic | 15 pA, 7.4 uV/us | 0.58 uV/us | signoff run, droop |
| pedestal spread from mismatch, 1 sigma at ss_cold | 4 mV (gate alone) | 3.2 mV over 40 samples (every block), -9.1 to 5.3 mV | signoff run, mc |

The gate draws about 25 uA more than its budget. Its pairs run in moderate inversion, so a 30 uA tail is needed for 200 uS and for a linear response to the 50 mV error of a fast rise at ss_cold, and a standing 6 uA keeps its summing nodes fast (doc/failures explains each step). The power row holds with 9.6 uW to spare, less than the 12 uW that the sequencer is expected to take (an estimate, until its flow reports), so the channel's current must come down before the logic's power is added.

The noise bench (`make noise`, no row) runs 200 us of tracking with 0.3 mV rms of CR-RC⁴ shaper noise and then 200 us with white noise that stands for the channel's own added. No hold fired at tt, ss_cold or ff_hot. The channel's own noise had armed the latch before the comparator's 400 ns persistence filter was added. doc/noise.rst gives the figures and the .noise estimate.

## Layout

layout/medhold_core.py draws medhold_core with klayout.db, and `make layout` writes build/layout/medhold_core.gds. The device table at the top of the script gives each device's size, its unit and finger counts, its nets and its row, and one string for each row gives the order of its fingers, so a change of size or unit count is an edit of that table. The picture below is made by the same script (`make layout-picture`).

![medhold_core as drawn](doc/medhold_core_layout.png)

Devices stand in rows, each inside its own tap ring (ntap in n-well on vdd, ptap on vss). Every source, drain and gate is strapped on met1 to a met2 track of its net in a channel above or below its row, and met3 risers join the tracks of one net. A diode's poly bar lies below its row, where its drain straps cross it on the way to their track. The PMOS and NMOS input pairs are ABBA quads with dummies at the row ends, the steering device xps shares the PMOS pair's source diffusion, and the mirror's ten M1 units lie five on each side of M2, with a dummy at each end. Ch is one 31.6 by 31.6 um MIM plate, bottom plate on vss, and hold runs on met4 from M2 and the keep-alive and reset switches to one corner of its top plate.

x is the loop's critical node, and its wiring is kept to one minimum-width met2 track, widened only at its vias. The xpx units (the stacked pair xpx04 and xpx05 shares one inner column), xpu, M1 and M2 stand together in the mirror's PMOS row, and xc1 has a small row of its own beside it on the same baseline, so that the track runs straight on to its drain. That row stands over Ch and takes vss from the bottom plate. Other risers keep 2 um from the x track and its straps, and the rail columns of the mirror row strap upwards, so that nothing crosses x on its way to a rail. M2's hold column stands 1 um from the last x column of the M1 half beside it, to keep the coupling between x and hold low.

The cell is 81.2 by 102.4 um. signoff/core.toml judges the drawn core alone: no error in the kit's KLayout deck or in Magic's full rules, an LVS match, and one row from bench/core.sp, the gate's transconductance at 0.5, 0.85 and 1.2 V in the core, with x at the voltage that the core's own mirror gives it. Its fault (tests/faults/layout_dummy_on_x.patch) draws the mirror's right end dummy as an eleventh M1 unit, and LVS must catch it.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| core_gm_ratio, largest over smallest transconductance | at most 1.3 | 1.142 | 1.112 | 1.206 |

Wiring capacitance from Magic (signoff extract, tt):

| node | wiring | largest coupling to a supply | largest coupling to a signal |
|---|---|---|---|
| x | 7.82 fF | 5.54 fF to vdd | 0.68 fF to ibg |
| hold | 7.84 fF | 5.94 fF to vss | 0.39 fF to ibk |

x and hold couple by 0.18 fF. The loop loses about 1 deg of phase margin for every 2 fF on x, and about 0.5 deg for every 0.1 fF between x and hold.

## Use

The tools are ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command, which the project needs and does not contain. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the channel at tt, from power-up through nine pulses, and print what it held (peak_mv_N, held_mv_N, err_mv_N):

    make run

Run the tests (measurement scripts, noise generator, the sequencer's Icarus check and its synthesis check):

    make test

`make signoff` runs every check at every corner, as CI does (.ci/run), and `make noise` runs the two noise benches. Decks are in bench/, and `signoff sim signoff/medhold.toml BENCH --corner tt` runs one of them.

## Documents

- doc/design_review.rst: the review of the plan (R1 to R12) and the run that covers each finding
- doc/noise.rst: baseline noise and the channel's own noise
- doc/failures/: one note for each design failure met, with its cause and fix
- doc/medhold_core_layout.png: the drawn core, made by layout/medhold_core.py
- signoff/pending: every row and part that is not met or not built yet
