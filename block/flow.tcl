set script_dir [file dirname [file normalize [info script]]]

# INPUTS
# Paths are relative to the project's root, and BLOCK_LEFS names the kit's technology LEF first.
foreach name {BLOCK_NETLIST BLOCK_LEFS BLOCK_OUT BLOCK_ROWS BLOCK_SITES} {
  if {![info exists ::env($name)]} {
    puts stderr "flow: $name is not set"
    exit 1
  }
}
foreach path [concat $::env(BLOCK_LEFS) [list $::env(BLOCK_NETLIST)]] {
  if {![file isfile $path]} {
    puts stderr "flow: missing input $path"
    exit 1
  }
}
set out $::env(BLOCK_OUT)

# CORE
# initialize_floorplan moves the core's lower edge onto a whole row height, so the margin below and above
# is one row. The side margin is four Metal2 pitches, so that the tracks keep their place in every cell.
set rows $::env(BLOCK_ROWS)
set sites $::env(BLOCK_SITES)
set margin_x 1.92
set margin_y 5.04
set core_x [expr {$margin_x + $sites * 0.48}]
set core_y [expr {$margin_y + $rows * 5.04}]

# DESIGN
foreach lef $::env(BLOCK_LEFS) {
  read_lef $lef
}
read_verilog $::env(BLOCK_NETLIST)
link_design zero_detect16

# CONSTANTS
# The library has no tie cell. A constant input goes on its supply net, which the router does not reach, so
# the pin stays open in the layout, which LVS against the routed netlist reports.
set block [ord::get_db_block]
foreach net [$block getNets] {
  set type [$net getSigType]
  if {$type ne "GROUND" && $type ne "POWER"} {
    continue
  }
  set supply [expr {$type eq "GROUND" ? "VSS" : "VDD"}]
  set rail [$block findNet $supply]
  if {$rail eq "NULL"} {
    set rail [odb::dbNet_create $block $supply]
    $rail setSpecial
    $rail setSigType $type
  }
  if {[$net getName] eq $supply} {
    continue
  }
  foreach iterm [$net getITerms] {
    puts "flow: warning: [[$iterm getInst] getName]/[[$iterm getMTerm] getName] is tied to $supply and left unrouted"
    $iterm disconnect
    $iterm connect $rail
  }
  odb::dbNet_destroy $net
}

# FLOORPLAN
initialize_floorplan -site BladeSite \
  -core_area [list $margin_x $margin_y $core_x $core_y] \
  -die_area [list 0 0 [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]]
source $script_dir/make_tracks.tcl
# Signal pins go on the side edges only, because the power straps meet the top and bottom edges on Metal2.
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude top:* -exclude bottom:*
source $script_dir/tapcell.tcl
source $script_dir/pdn.tcl
pdngen

# PLACEMENT
global_placement -density 0.6 -skip_io
detailed_placement
filler_placement {FILL4 FILL2 FILL1}
check_placement -verbose

# ROUTING
# CLK is an ordinary signal net, because the library has no buffer for a clock tree.
set_routing_layers -signal Metal1-Metal4
global_route
detailed_route -output_drc $out/route_drc.rpt
check_antennas -report_file $out/antenna.rpt

# OUTPUT
write_db $out/zero_detect16.odb
write_def $out/zero_detect16.def
write_verilog -remove_cells {TAP FILL1 FILL2 FILL4} $out/zero_detect16_routed.v
