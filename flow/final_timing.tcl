foreach file $::env(LIBERTY) { read_liberty $file }
read_db $::env(FINAL_ODB)
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(FINAL_SPEF)

check_setup -verbose
report_checks -path_delay max -fields {slew cap input} -digits 4
report_checks -path_delay min -fields {slew cap input} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
