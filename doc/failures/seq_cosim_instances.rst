Second sequencer instance in one run
====================================

A cosim bench with two instances of medhold_logic (the second with test=1 and count=300) failed at tt (schematic): the second d_cosim instance reported "This VVP simulation has already run and can not be reused" and no ports. ngspice loads the Icarus runtime library once per process, and that library runs only one simulation. The cosim bench now uses one instance with a test pin (medhold_logic_test_pin) and switches to tester mode during the run, so every deck must hold at most one sequencer.
