# GLOBAL CONNECTIONS
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# GRID
# The Metal1 rails are joined by a VDD and VSS pair of Metal2 straps over the TAP at each end of the rows.
# Those columns hold no signal pin, so the straps take no track that a pin needs.
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal2}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins

set core [[ord::get_db_block] getCoreArea]
set core_width [ord::dbu_to_microns [expr {[$core xMax] - [$core xMin]}]]
add_pdn_stripe -grid {grid} -layer {Metal2} -width {0.20} -spacing {0.28} -offset {0.24} \
  -pitch [expr {$core_width - 0.96}] -number_of_straps 2 -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal2}
