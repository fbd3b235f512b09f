foreach file $::env(LIBERTY) { read_liberty $file }
read_db $::env(FINAL_ODB)
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(FINAL_SPEF)

# the scope is the testbench's instance of the netlist. With any other scope no pin is annotated,
# and report_power quietly falls back to its default activity.
read_vcd -scope activity_bench/sequencer $::env(ACTIVITY_VCD)
report_activity_annotation -report_unannotated
report_power -digits 4
