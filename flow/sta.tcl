foreach name {SALPIX_CORNER SALPIX_LIB SALPIX_RCX SALPIX_RC_SCALE SALPIX_ODB SALPIX_SDC SALPIX_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set corner $::env(SALPIX_CORNER)
set scale $::env(SALPIX_RC_SCALE)

read_liberty $::env(SALPIX_LIB)
read_db $::env(SALPIX_ODB)

# PARASITICS
# The flow's extraction rules are nominal, so each corner scales R and C together.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SALPIX_RCX)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(SALPIX_SPEF)
read_spef $::env(SALPIX_SPEF)

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(SALPIX_SDC)
set_propagated_clock [all_clocks]
# A load set by the constraints is timed only once the parasitics are read again.
read_spef $::env(SALPIX_SPEF)

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "antenna_nets = [check_antennas]"
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
puts "electrical_violations_$corner = $electrical"
foreach {side label} {max setup min hold} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {![string is double -strict $slack] || abs($slack) > 1e6} { error "no $label path was timed" }
  puts [format "%s_slack_%s_ns = %.3f" $label $corner $slack]
}
