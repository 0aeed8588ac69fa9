# worst slack of the routed design at both corners, on the flow's extracted parasitics
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

set report [open $::env(WORK_HOME)/slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    puts $report "slack $corner $check [format %.4f [worst_slack -corner $corner -$side]]"
  }
  report_checks -corner $corner -path_delay min_max -group_path_count 3 > $::env(WORK_HOME)/paths_$corner.rpt
}
close $report
