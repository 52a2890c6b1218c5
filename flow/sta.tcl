# Sign-off timing of the routed decimator at one corner (LIB): the routed database, its
# parasitics and the SDC with its 5% derate. Prints the worst setup and hold slack in ns.
read_lib $::env(LIB)
read_db $::env(ODB)
if {![file exists $::env(SPEF)]} {
  puts "error: no parasitics file $::env(SPEF)"
  exit 1
}
read_spef $::env(SPEF)
read_sdc $::env(ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
report_checks -path_delay min_max -format full_clock_expanded
puts "corner_setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "corner_hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
