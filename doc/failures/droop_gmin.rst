Droop figure set by the simulator's gmin
========================================

The droop bench gave about 1 uV/us while holding 700 mV at every corner, and nearly the same at -40 C as at 85 C, which junction leakage cannot do. ngspice places its default gmin of 1e-12 S across every junction, and the three or so junctions on the hold node then draw about 1.8 pA at 1.2 V. The model bench's hold deck found -1.79 pA at 1.2 V at ff_hot with the default gmin and -0.172 pA with gmin at 1e-18 S.

The droop bench now sets gmin to 1e-18 S, as the model's leakage deck does. A run of the droop bench at ff_hot, 85 C and 1.98 V then gives 0.10 uV/us, and the same run with reltol 1e-7 gives 0.09 uV/us, in line with the leakage that the block run measures (0.17 pA on 1.83 pF). The bench's window of 100 us resolves about 0.1 uV/us at reltol 1e-5.
