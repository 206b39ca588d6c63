# Exit 0 with the delays printed, and 1 when they could not be found.
proc stop {message} {
  puts stderr "delay: error: $message"
  exit 1
}

# Any message of OpenSTA while reading is taken as a failure, because a missing cell or pin would leave
# the path untimed rather than stop it.
proc quiet {step script} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $script} message]
  set text [string trim [sta::redirect_string_end]]
  if {$failed} {
    stop "$step: $message"
  }
  if {$text ne ""} {
    stop "$step: $text"
  }
}

proc ns {seconds} {
  format %.4f [expr {$seconds * 1e9}]
}

# INPUTS
foreach name {DELAY_NETLIST DELAY_LIBERTY DELAY_TOP} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    stop "$name is not set"
  }
}
foreach path [list $::env(DELAY_NETLIST) $::env(DELAY_LIBERTY)] {
  if {![file isfile $path]} {
    stop "missing input $path"
  }
}

# DESIGN
set sta_preset_clear_arcs_enabled 1
quiet read {
  read_liberty $::env(DELAY_LIBERTY)
  read_verilog $::env(DELAY_NETLIST)
  link_design $::env(DELAY_TOP)
}

# CONDITIONS
# the edges and load of zero_detect16's own timing, and no wire parasitics
quiet constraints {
  set inputs [get_ports {D[*] EN}]
  set_input_transition 0.05 $inputs
  set_load 0.01 [get_ports {NZ Z}]
}
set clocked [expr {[get_ports -quiet CLK] ne ""}]

# the latest rising arrival at NZ, from a search that lists unconstrained paths too
proc arrival {args} {
  set found [find_timing_paths -unconstrained -path_delay max -rise_to [get_ports NZ] {*}$args]
  if {$found eq ""} {
    stop "no rising path to NZ $args"
  }
  return [[lindex $found 0] data_arrival_time]
}

# STATIC BLOCK
if {!$clocked} {
  puts "delay: D\[0\] rise to NZ rise: [ns [arrival -rise_from [get_ports {D[0]}]]] ns"
  exit 0
}

# DOMINO BLOCK
# OpenSTA cuts a path at every latch, so D[0] alone is made late after CLK rises and NZ's arrival is read less
# that input delay. The delay must not move when D[0] moves, or NZ's arrival is set by another path.
quiet clock {
  create_clock -name CLK -period 2.0 -waveform {0 1.0} [get_ports CLK]
  set_clock_transition 0.05 [get_clocks CLK]
}
set delays {}
foreach late {0.2 0.3} {
  set_input_delay -clock CLK 0.0 $inputs
  set_input_delay -clock CLK $late [get_ports {D[0]}]
  lappend delays [expr {[arrival] - $late * 1e-9}]
}
lassign $delays first second
if {abs($first - $second) > 1e-12} {
  stop "NZ does not follow D\[0\]: [ns $first] ns with D\[0\] at 0.2 ns, [ns $second] ns at 0.3 ns"
}
puts "delay: D\[0\] rise to NZ rise: [ns $first] ns"

# Every data input is settled 0.5 ns before CLK rises, so NZ rises from the clock alone.
set_input_delay -clock CLK -0.5 $inputs
puts "delay: CLK rise to NZ rise: [ns [arrival]] ns"
exit 0
