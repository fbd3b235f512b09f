Run folder rerun by hand gave another decision
==============================================

Sample 7 of small_pulse_mismatch held nothing in the signoff run of signoff/medhold.toml with every block extracted, but held the pulse (3.28 mV) when its run folder's deck was run again with plain ``ngspice -b run.sp``. signoff writes a start-up file for its runs (build/signoff/NAME/spice/.spiceinit) and points ngspice at it, and that file sets ngspice's HSPICE compatibility mode for the kit, among other settings. Without it the same deck rests x 26 mV lower in that sample (1.520 against 1.546 V before the pulse), and the 10 mV pulse then takes x past the rise reference.

Fix: every hand rerun of a run folder in this project points ngspice at that start-up file (SPICE_USERINIT_DIR set to the folder that holds it); with it the rerun of sample 7 holds nothing, as in the signoff run. Attempts 18 to 20 in corners.rst were run so.
