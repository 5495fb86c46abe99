# the routed block at both kit corners, whatever corners the flow itself repaired, and its power at
# the kit's typical library
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set ui_per_ns [sta::time_sta_ui 1e-9]
set path $::env(REPORTS_DIR)/6_corners.rpt
close [open $path w]

# every net toggles 0.1 times a ref_clk cycle. Propagated from the inputs instead, the densities add
# up through the adder trees to hundreds of transitions a cycle. The setting must be made again
# before each report_power, or every corner after the first reads zero.
set toggles_per_cycle 0.1
set density [expr {$toggles_per_cycle / [get_property [get_clocks ref_clk] period]}]

foreach corner {slow fast typical} {
  set report [open $path a]
  puts $report "\ncorner $corner"
  if { $corner != "typical" } {
    foreach {check min_max} {setup -max hold -min} {
      set slack [sta::worst_slack $min_max -corner $corner]
      puts $report [format "%s_slack_ns %.4f" $check [expr {$slack / $ui_per_ns}]]
    }
  }
  puts $report "toggles_per_ref_cycle $toggles_per_cycle"
  close $report
  set_power_activity -global -density $density -duty 0.5
  report_power -corner $corner >> $path
}
