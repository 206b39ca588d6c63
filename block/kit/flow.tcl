# INPUTS
# Paths are relative to the project's root, and KIT_LEFS names the kit's technology LEF first.
foreach name {KIT_NETLIST KIT_LEFS KIT_OUT KIT_ROWS KIT_SITES} {
  if {![info exists ::env($name)]} {
    puts stderr "flow: $name is not set"
    exit 1
  }
}
foreach path [concat $::env(KIT_LEFS) [list $::env(KIT_NETLIST)]] {
  if {![file isfile $path]} {
    puts stderr "flow: missing input $path"
    exit 1
  }
}
set out $::env(KIT_OUT)
set top zero_detect16_kit
set row_height 3.78
set site_width 0.48

# CORE
# The margins are one row above and below and four sites at each side, as in zero_detect16.
set rows $::env(KIT_ROWS)
set sites $::env(KIT_SITES)
set margin_x [expr {4 * $site_width}]
set margin_y $row_height
set core_x [expr {$margin_x + $sites * $site_width}]
set core_y [expr {$margin_y + $rows * $row_height}]

# DESIGN
foreach lef $::env(KIT_LEFS) {
  read_lef $lef
}
read_verilog $::env(KIT_NETLIST)
link_design $top

# FLOORPLAN
initialize_floorplan -site CoreSite \
  -core_area [list $margin_x $margin_y $core_x $core_y] \
  -die_area [list 0 0 [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]]

# TRACKS
# the pitches and origins of the kit's own platform, up to Metal5
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48

place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude top:* -exclude bottom:*

# TAPS
# The kit's cells hold their own well and substrate ties, and the kit has no tap or endcap cell, so the rows
# are only cut around any blockage, as the kit's platform does.
cut_rows

# POWER GRID
# Metal1 rails on the rows, joined by a VDD and VSS pair of Metal2 straps near each end of the rows.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal2}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
# Both straps of a pair sit on Metal2 tracks (0.42 um pitch from the die origin), the first pair on the
# second track inside the core and the last pair on the two tracks below its right edge.
set core [[ord::get_db_block] getCoreArea]
set pitch_dbu 420
set first_track [expr {([$core xMin] + $pitch_dbu - 1) / $pitch_dbu + 1}]
set last_track [expr {[$core xMax] / $pitch_dbu - 2}]
set offset [ord::dbu_to_microns [expr {$first_track * $pitch_dbu - [$core xMin]}]]
set strap_pitch [ord::dbu_to_microns [expr {($last_track - $first_track) * $pitch_dbu}]]
add_pdn_stripe -grid {grid} -layer {Metal2} -width {0.20} -spacing {0.22} -offset $offset \
  -pitch $strap_pitch -number_of_straps 2 -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal2}
pdngen

# PLACEMENT
global_placement -density 0.6 -skip_io
detailed_placement
filler_placement {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out/route_drc.rpt
check_antennas -report_file $out/antenna.rpt

# OUTPUT
write_db $out/$top.odb
write_def $out/$top.def
write_verilog -remove_cells {sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8} $out/${top}_routed.v
