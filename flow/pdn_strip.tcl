# The platform's rails and straps, without its ring: the strip is too narrow for one.
# The straps are the supply pins, end to end, to meet the column's straps above and below.

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {strip} -voltage_domains {CORE} -pins {TopMetal1}

# cell rails, as the platform's
add_pdn_stripe -grid {strip} -layer {Metal1} -width {0.44} -followpins
# one VSS and one VDD strap, near the quarter points
add_pdn_stripe -grid {strip} -layer {TopMetal1} -width {2.2} -pitch {32.0} -offset {6.96} \
  -extend_to_boundary
add_pdn_connect -grid {strip} -layers {Metal1 TopMetal1}
