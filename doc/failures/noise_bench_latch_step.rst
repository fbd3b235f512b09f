Peak latch set by a long time step in the noise bench
====================================================

On the settled core the noise bench gave holds from baseline noise at tt (48 nV/sqrt(Hz) of white noise) and at tt, -40 C (31 nV/sqrt(Hz)), and the counts changed from one run of the same deck to the next. A run at tt, -40 C with the latch's inner nodes saved showed a hold at 299.23 us in which the arm latch never set, rise never rose and the peak latch's set input pkset stayed at 0 V. pk and ka changed state within one time step of 8.6 ns, the same step in which stop fell from 1.8 V to 0.75 V. A NOR latch whose inputs are both low cannot change state, so Newton's iteration had settled the latch in its other stable state at the end of a step much longer than the comparator's output edge. The deck allowed steps of up to 20 ns.

The bench now holds the step to 4 ns and fails with an error when pk rises more often than pkset after TRACK starts, so a numerical fault can no longer be counted as a hold. The first cut's noise runs used the 20 ns step.
