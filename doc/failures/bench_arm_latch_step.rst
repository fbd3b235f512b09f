Arm latch set by the benches' transient settings
================================================

In the review of the drawn core (design_review.rst, G8) the channel tracked a baseline with 0.3 mV rms of CR-RC^4 shaper noise at ff_hot on the drawn core, at the settings that the benches then used (reltol 1e-3, steps of up to 20 ns). vout sat about 1 mV above vin, so stop rose every few microseconds. On one rising edge of stop the arm latch's output reached 1.17 V and fell back, and on another, 62 us later, it reached 1.94 V and stayed, so pk followed 15 ns later and the channel held the baseline. rise, window, armset and armsetg stayed at 0 V throughout, and a NOR latch with both inputs low cannot change state. The same run at reltol 1e-4 with steps of 5 ns or less crossed the same stop edges at the same times with arm below 1 mV. As in the noise bench's earlier fault (noise_bench_latch_step), Newton's iteration settled a latch whose nodes hold a few femtofarads in its other state at the end of a step far longer than the comparator's output edge.

The flip is rare at the old settings. The noise bench at ff_hot with its step raised to 20 ns (19 stop edges in 200 us) and the first armstop bench at reltol 1e-3 and 20 ns (25 stop edges at each corner, arm below 0.2 mV) did not set the latch.

Every bench whose latch decides a hold (func, sweep, mc, pileup, power, armstop, droop and the model bench's channel deck) now runs at reltol 1e-4 (droop 1e-5) with steps of at most 5 ns, and the noise bench at reltol 1e-4 with its 4 ns steps. The convergence check in convergence.rst compares each of them with a run at a tenth of reltol and 0.4 of the step. The armstop bench raises stop 24 times with rise low at every corner and counts arm sets and holds (row stop_arming).
