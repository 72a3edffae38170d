foreach liberty $::env(STA_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

set folder $::env(STA_DIR)
check_setup -verbose > $folder/check_setup.txt
report_parasitic_annotation > $folder/annotation.txt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} > $folder/setup_paths.txt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} > $folder/hold_paths.txt

set slacks [open $folder/slack.txt w]
puts $slacks "setup_slack [sta::worst_slack -max]"
puts $slacks "hold_slack [sta::worst_slack -min]"
close $slacks
