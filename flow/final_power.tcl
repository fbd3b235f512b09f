foreach file $::env(LIBERTY) { read_liberty $file }
read_db $::env(FINAL_ODB)
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(FINAL_SPEF)

set_power_activity -input -activity $::env(ACTIVITY)
report_power -digits 4

report_cell_usage
check_antennas -verbose
