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

# Setup and hold of the asynchronous inputs at their pins, against each edge that captures them:
# with the input launched at that edge (input delay 0), setup is the period less the worst
# setup slack and hold is the negated worst hold slack. Derate and uncertainty stay as above.
set period [get_property [get_clocks clk] period]
set edges [list rise [all_registers -rise_clock clk -data_pins] fall [all_registers -fall_clock clk -data_pins]]
set report [open $::env(WORK_HOME)/pins.rpt w]
foreach corner $::env(CORNERS) {
  foreach port {sleep rst_n} {
    foreach {edge pins} $edges {
      if {$edge == "fall"} {
        set_input_delay 0 -clock clk -clock_fall [get_ports $port]
      } else {
        set_input_delay 0 -clock clk [get_ports $port]
      }
      set times {}
      foreach side {max min} {
        set worst ""
        foreach path [find_timing_paths -from [get_ports $port] -to $pins -path_delay $side -corner $corner \
                        -group_path_count 100 -endpoint_path_count 1] {
          # path objects give seconds
          set slack [expr {[$path slack] * 1e9}]
          if {$worst == "" || $slack < $worst} {
            set worst $slack
          }
        }
        if {$worst == ""} {
          lappend times none
        } elseif {$side == "max"} {
          lappend times [format %.4f [expr {$period - $worst}]]
        } else {
          lappend times [format %.4f [expr {-$worst}]]
        }
      }
      puts $report "pin $corner $port $edge [lindex $times 0] [lindex $times 1]"
    }
  }
}
close $report
