Latch set by a stop that was still falling
==========================================

In the func run at ss_cold (signoff run, schematic), pulse p7 arrived while stop was high after a 3 mV baseline drop. Rise asserted 8 ns before stop fell. The arm flag, gated by stop low, set as stop crossed the inverter threshold, and the peak latch's set gate saw arm high while stop was still above its own threshold, so pk rose at the start of the pulse and the channel held 0.499 V. The armed flag now reaches the set gate through a delay stage, about 30 ns later (failure note latch_delay_overstress), by which time stop is low.
