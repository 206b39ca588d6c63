# Exit 0 when every check is met, 1 on a violation, and 2 when a part of the block could not be timed.
set corners {typ slow}
set supply_ports {VDD VSS}
set problems {}
set violations 0

proc problem {message} {
  lappend ::problems $message
  puts stderr "sta: error: $message"
}

proc stop {message} {
  problem $message
  puts "sta: FAIL, the block could not be timed"
  exit 2
}

proc ns {seconds} {
  format %.3f [expr {$seconds * 1e9}]
}

# Run a step with OpenSTA's messages caught. A warning is a problem, and an error stops the run.
proc quiet {step script} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $script} message]
  set text [sta::redirect_string_end]
  foreach line [split $text "\n"] {
    if {[string trim $line] ne ""} {
      problem "$step: [string trim $line]"
    }
  }
  if {$failed} {
    stop "$step: $message"
  }
}

# INPUTS
# Paths are relative to the project's root. STA_EXTRA may name Tcl files of further constraints.
foreach name {STA_NETLIST STA_LIBERTY_TYP STA_LIBERTY_SLOW STA_PERIOD STA_HIGH} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    stop "$name is not set"
  }
}
set netlist $::env(STA_NETLIST)
set liberty(typ) $::env(STA_LIBERTY_TYP)
set liberty(slow) $::env(STA_LIBERTY_SLOW)
set extra [expr {[info exists ::env(STA_EXTRA)] ? $::env(STA_EXTRA) : ""}]
foreach path [list $liberty(typ) $liberty(slow) $netlist {*}$extra] {
  if {![file isfile $path]} {
    stop "missing input $path"
  }
}
set period $::env(STA_PERIOD)
set high $::env(STA_HIGH)
if {![string is double -strict $period] || ![string is double -strict $high] || $high <= 0 || $high >= $period} {
  stop "the clock needs 0 < STA_HIGH < STA_PERIOD, not high $high and period $period"
}
set low [expr {$period - $high}]
puts "sta: clock CLK: period [format %.3f $period] ns, high [format %.3f $high] ns"
foreach corner $corners {
  puts "sta: $corner: $liberty($corner)"
}

# DESIGN
# Time a precharge arc that a library writes as clear, which OpenSTA leaves out by default. The domino form
# writes it as falling_edge, which is timed either way.
set sta_preset_clear_arcs_enabled 1

define_corners {*}$corners
quiet read {
  foreach corner $corners {
    read_liberty -corner $corner $liberty($corner)
  }
  read_verilog $netlist
  link_design zero_detect16
}

# CONSTRAINTS
# D may fall only in the first 0.5 ns after CLK falls, and may rise until 0.2 ns after CLK rises, as the
# output of an earlier domino stage on the same clock would. EN changes only in the first 0.5 ns after CLK
# falls. NZ and Z are captured at CLK's fall by a receiver that needs 0.1 ns of setup and no hold.
quiet constraints {
  set data_ports [get_ports {D[*]}]
  create_clock -name CLK -period $period -waveform [list 0 $high] [get_ports CLK]
  set_clock_transition 0.05 [get_clocks CLK]
  set_input_transition 0.05 [concat $data_ports [get_ports EN]]
  set_input_delay -clock CLK -rise -max 0.2 $data_ports
  set_input_delay -clock CLK -rise -min 0.0 $data_ports
  set_input_delay -clock CLK -clock_fall -fall -max 0.5 -add_delay $data_ports
  set_input_delay -clock CLK -clock_fall -fall -min 0.0 -add_delay $data_ports
  set_input_delay -clock CLK -clock_fall -max 0.5 [get_ports EN]
  set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports EN]
  set_output_delay -clock CLK -clock_fall -max 0.1 [get_ports {NZ Z}]
  set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports {NZ Z}]
  set_load 0.01 [get_ports {NZ Z}]
  foreach file $extra {
    source $file
  }
}

# LATCH ENABLES
# OpenSTA reads a domino cell as a latch and takes the enable of its data-to-Y arcs from the cell's clock arcs.
# Enabled on CLK's fall, those arcs pass no evaluate-phase arrival on to the next level, so a late data rise
# would be checked at the first level only.
set domino_cells {}
foreach cell [get_cells *] {
  foreach edge [concat {*}[get_timing_edges -of_objects $cell]] {
    if {[$edge role] ne "Latch D to Q"} {
      continue
    }
    set enable [$edge latch_d_to_q_en]
    if {[lindex $enable end] ne "^"} {
      set arc "[get_full_name [$edge from_pin]] -> [get_full_name [$edge to_pin]]"
      problem "$arc is a latch arc enabled on $enable, not on the rise of CLK"
    }
  }
  foreach pin [get_pins -of_objects $cell] {
    if {[get_property $pin is_register_clock]} {
      lappend domino_cells $cell
      break
    }
  }
}

# UNTIMED PARTS
foreach error [sta::check_timing_cmd 1 1 1 1 1 1 1] {
  set objects [lmap object [lrange $error 1 end] {expr {$object in $supply_ports ? [continue] : $object}}]
  if {$objects ne {}} {
    problem "check_timing: [regsub {^Warning: } [lindex $error 0] {}] [join $objects {, }]"
  }
}

# SLACK
# A domino data pin is a latch to OpenSTA. An arrival after the opening edge borrows time and reads a slack of
# zero, so the setup slack of a latch is taken against its closing edge instead, which is what is left of the
# borrow limit. Where OpenSTA reports a negative slack, that is already the overrun of the limit.
proc setup_slack {end} {
  set slack [$end slack]
  if {![$end is_latch_check] || $slack < 0} {
    return $slack
  }
  set arrival [$end data_arrival_time]
  set opening_edge [$end target_clk_edge]
  set width [expr {([sta::ClockEdge_transition $opening_edge] eq "^" ? $::high : $::low) * 1e-9}]
  if {$slack > 1e-15} {
    set opening [$end data_required_time]
  } else {
    set edge_time [sta::ClockEdge_time $opening_edge]
    set cycles [expr {floor(($arrival - $edge_time) / ($::period * 1e-9) + 1e-6)}]
    set opening [expr {$edge_time + $cycles * $::period * 1e-9}]
  }
  return [expr {$opening + $width - [$end margin] - $arrival}]
}

# the data edge, and the clock edge that the check holds it against
proc describe {end} {
  set data [expr {[$end end_transition] eq "^" ? "rise" : "fall"}]
  set clock_edge [sta::ClockEdge_transition [$end target_clk_edge]]
  if {[$end is_latch_check] && [$end min_max] eq "max"} {
    set clock_edge [expr {$clock_edge eq "^" ? "v" : "^"}]
  }
  set clock "CLK [expr {$clock_edge eq "^" ? "rise" : "fall"}]"
  set order [expr {[$end min_max] eq "max" ? "before" : "after"}]
  return "[get_full_name [$end pin]] $data $order $clock"
}

# Each path end is read at once, because OpenSTA frees the path ends of a search when the next one starts.
# A record holds the slack, the end pin and the check in words.
proc ends {corner min_max args} {
  set records {}
  foreach end [find_timing_paths -corner $corner -path_delay $min_max -group_path_count 100000 \
                 -endpoint_path_count 100000 {*}$args] {
    set slack [expr {$min_max eq "max" ? [setup_slack $end] : [$end slack]}]
    lappend records [list $slack [get_full_name [$end pin]] [describe $end]]
  }
  return $records
}

# the record of least slack, or the empty string
proc least {records} {
  set found ""
  foreach record $records {
    if {$found eq "" || [lindex $record 0] < [lindex $found 0]} {
      set found $record
    }
  }
  return $found
}

foreach corner $corners {
  # PORTS
  foreach port [get_ports *] {
    set name [get_full_name $port]
    if {$name in $supply_ports || $name eq "CLK"} {
      continue
    }
    set way [expr {[get_property $port direction] eq "input" ? "from" : "to"}]
    set line {}
    foreach check {setup hold} min_max {max min} {
      set records {}
      foreach edge {rise fall} {
        set found [ends $corner $min_max -${edge}_$way $port]
        if {$found eq {} && $check eq "setup"} {
          problem "$corner: no setup path $way $name on a $edge"
        }
        lappend records {*}$found
      }
      set worst [least $records]
      if {$worst eq ""} {
        if {$check eq "hold"} {
          problem "$corner: no hold path $way $name"
        }
        lappend line "$check -"
      } else {
        lappend line "$check [ns [lindex $worst 0]] ns"
      }
    }
    puts "sta: $corner port $name: [join $line {, }]"
  }

  # DOMINO DATA PINS
  foreach cell $domino_cells {
    foreach pin [get_pins -of_objects $cell] {
      if {[get_property $pin direction] ne "input" || [get_property $pin is_register_clock]} {
        continue
      }
      set name [get_full_name $pin]
      foreach edge {rise fall} {
        if {[lsearch -index 1 -exact [ends $corner max -${edge}_to $pin] $name] < 0} {
          problem "$corner: no setup check at $name on a $edge"
        }
      }
      if {[lsearch -index 1 -exact [ends $corner min -to $pin] $name] < 0} {
        problem "$corner: no hold check at $name"
      }
    }
  }

  # WORST AND VIOLATIONS
  foreach check {setup hold} min_max {max min} {
    set worst {}
    foreach record [ends $corner $min_max] {
      lassign $record slack pin place
      if {![dict exists $worst $place] || $slack < [dict get $worst $place]} {
        dict set worst $place $slack
      }
    }
    if {[dict size $worst] == 0} {
      problem "$corner: no $check check was timed"
      continue
    }
    set ranked [lsort -real -stride 2 -index 1 $worst]
    puts "sta: $corner $check: worst slack [ns [lindex $ranked 1]] ns at [lindex $ranked 0]"
    foreach {place slack} $ranked {
      if {$slack < 0} {
        puts "sta: $corner $check violation: $place, slack [ns $slack] ns"
        incr violations
      }
    }
  }
}

# RESULT
if {$problems ne {}} {
  puts "sta: FAIL, the block could not be timed in full ([llength $problems] errors)"
  exit 2
}
if {$violations > 0} {
  puts "sta: FAIL, violated checks: $violations"
  exit 1
}
puts "sta: PASS"
exit 0
