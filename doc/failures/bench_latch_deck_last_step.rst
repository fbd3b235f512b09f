Model bench's latch deck stopping one step short of its end
============================================================

With the latch's delay stages and slew pairs drawn, the model bench failed at ss_cold in the signoff run: ngspice reported "timestep too small" at exactly the deck's last time point, 250 ns, on the branch of the source that holds the hold node, and wrote no waveform, so model_agreement, arm_slope and stop_slope had no figure there and the two comparator faults could not be judged. Nothing in the circuit moves at that time: the same deck ran through at a tenth of reltol with half the step, and ended at 251 ns it failed again at its last point, while it finished at ss_cold when ended at 255, 260 or 300 ns, and at tt and ff_hot when ended at 300 ns. The deck now runs to 300 ns. The latch delay is measured at the stop edge at 150 ns, well before either end.
