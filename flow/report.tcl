# Latency plus clock-to-Q at every register output, late then early, counted from the clock edge
# before each arrival (the clock has an edge every half period).
proc register_output_delays { } {
  set half [expr { [get_property [get_clocks clk] period] / 2.0 }]
  set late {}
  set early {}
  foreach pin [all_registers -output_pins] {
    foreach transition { rise fall } {
      lappend late [expr { fmod([get_property $pin arrival_max_$transition], $half) }]
      lappend early [expr { fmod([get_property $pin arrival_min_$transition], $half) }]
    }
  }
  return [list $late $early]
}

# Register outputs stray from the derate by up to 0.03 % (arc delays do not scale exactly), so the
# timer's derate is the median over them all.
proc median { values } {
  set sorted [lsort -real $values]
  set count [llength $sorted]
  if { $count == 0 } {
    error "no register outputs to measure the derate on"
  }
  return [expr { ([lindex $sorted [expr { ($count - 1) / 2 }]] + [lindex $sorted [expr { $count / 2 }]]) / 2.0 }]
}

proc range_of { values } {
  set sorted [lsort -real $values]
  return [list [lindex $sorted 0] [lindex $sorted end]]
}

# the design-wide derate that the flow's last SDC carries
proc sdc_derate { path direction } {
  set handle [open $path]
  set found {}
  foreach line [split [read $handle] "\n"] {
    if { [regexp "^set_timing_derate\\s+-$direction\\s+(\\S+)\\s*\$" $line -> value] } {
      lappend found $value
    }
  }
  close $handle
  if { [llength $found] != 1 } {
    error "$path holds [llength $found] design-wide set_timing_derate -$direction lines, not one"
  }
  return $found
}

# The pin that drives the net on a pin, or nothing where a port drives it.
proc net_driver { pin } {
  foreach other [get_pins -of_objects [get_nets -of_objects $pin]] {
    if { [get_property $other direction] eq "output" } {
      return $other
    }
  }
  return {}
}

# Registers on the ungated clock, registers behind a clock gate, and the clock tree's own cells (buffers,
# inverters and gates), found by walking back from each register's clock pin to the clock port.
proc clock_domains { } {
  set always_on {}
  set gated {}
  array set tree {}
  foreach clock_pin [all_registers -clock_pins] {
    set behind_gate 0
    set pin $clock_pin
    while { [set driver [net_driver $pin]] ne {} } {
      set cell [get_cells -of_objects $driver]
      set tree([get_full_name $cell]) $cell
      set master [get_property $cell ref_name]
      if { [string match sky130_fd_sc_hd__dlclkp_* $master] } {
        set behind_gate 1
        set pin [get_pins -of_objects $cell -filter "lib_pin_name == CLK"]
      } else {
        set inputs [get_pins -of_objects $cell -filter "direction == input"]
        if { [llength $inputs] != 1 } {
          error "[get_full_name $cell] ($master) on a clock path has [llength $inputs] inputs"
        }
        set pin $inputs
      }
    }
    set register [get_cells -of_objects $clock_pin]
    if { $behind_gate } {
      lappend gated $register
    } else {
      lappend always_on $register
    }
  }
  set cells {}
  foreach name [lsort [array names tree]] {
    lappend cells $tree($name)
  }
  return [list $always_on $gated $cells]
}

set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(REPORT_FILE) w]
puts $report "corner $::env(CORNER)"
puts $report "liberty [file tail $::env(LIBERTY)]"
puts $report [format "setup_slack_ns %.4f" [worst_slack -max]]
puts $report [format "hold_slack_ns %.4f" [worst_slack -min]]

# derate seen by the timer: register output delays with the SDC's derate and with none
lassign [register_output_delays] late_derated early_derated
set_timing_derate -late 1.0
set_timing_derate -early 1.0
lassign [register_output_delays] late_plain early_plain
set late_pct {}
set early_pct {}
foreach derated $late_derated plain $late_plain {
  lappend late_pct [expr { 100.0 * ($derated / $plain - 1.0) }]
}
foreach derated $early_derated plain $early_plain {
  lappend early_pct [expr { 100.0 * (1.0 - $derated / $plain) }]
}
puts $report [format "derate_late_pct %.3f" [median $late_pct]]
puts $report [format "derate_early_pct %.3f" [median $early_pct]]
puts $report [format "derate_sdc_late_pct %.3f" [expr { 100.0 * ([sdc_derate $results/6_final.sdc late] - 1.0) }]]
puts $report [format "derate_sdc_early_pct %.3f" [expr { 100.0 * (1.0 - [sdc_derate $results/6_final.sdc early]) }]]
puts $report [format "derate_late_least_pct %.3f\nderate_late_most_pct %.3f" {*}[range_of $late_pct]]
puts $report [format "derate_early_least_pct %.3f\nderate_early_most_pct %.3f" {*}[range_of $early_pct]]
read_sdc $::env(FLOW_SDC)
puts $report "registers [llength [all_registers]]"

# the clock gates' own checks: the enable against the edge that closes each gate's latch
set gate_setup {}
set gate_hold {}
foreach cell [get_cells *] {
  if { [string match sky130_fd_sc_hd__dlclkp_* [get_property $cell ref_name]] } {
    set enable [get_pins -of_objects $cell -filter "lib_pin_name == GATE"]
    lappend gate_setup [get_property $enable slack_max]
    lappend gate_hold [get_property $enable slack_min]
  }
}
if { [llength $gate_setup] == 0 } {
  error "no clock gate in the routed block"
}
puts $report "clock_gates [llength $gate_setup]"
puts $report [format "clock_gate_setup_slack_ns %.4f" [lindex [lsort -real $gate_setup] 0]]
puts $report [format "clock_gate_hold_slack_ns %.4f" [lindex [lsort -real $gate_hold] 0]]

if { [info exists ::env(LAYOUT_CHECKS)] && $::env(LAYOUT_CHECKS) } {
  set block [ord::get_db_block]

  # routing rules on the final database, fill included
  set drc_file [file rootname $::env(REPORT_FILE)]_drc.rpt
  drt::check_drc -output_file $drc_file
  set markers 0
  foreach category [$block getMarkerCategories] {
    incr markers [$category getMarkerCount]
  }
  puts $report "drc_markers $markers"
  puts $report "antenna_nets [check_antennas]"

  # a signal net with two or more pins and no wire is unrouted
  set unrouted 0
  foreach net [$block getNets] {
    if { [$net isSpecial] || [$net getSigType] in { POWER GROUND } } {
      continue
    }
    set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $pins >= 2 && [$net getWire] eq "NULL" } {
      incr unrouted
    }
  }
  puts $report "unrouted_nets $unrouted"

  # Power at 800 kHz while listening with a quiet pin, as in the listen bench. The threshold sits MARGIN
  # above the null, so the slicer's decision stays low and the run counter counts zeros at every clock,
  # until a deafness probe after DEAF_FAST (1024) of them holds the decision high for 8 clocks and runs
  # the sequence's clock for 11 clocks in every 1035. The timer takes a gated clock or a register output
  # to switch as often as its source, so each gate's output and each run counter bit is given its own
  # rate: bit k toggles once in 2^k clocks, and the counter's gate opens at each carry out of bit 0.
  set probe_period 1035.0
  set_power_activity -input -activity 0.0
  set_power_activity -input_ports [get_ports d] -activity [expr { 2 / $probe_period }] -duty [expr { 8 / $probe_period }]
  foreach { gate pulses } [list count_gate 0.5 run_gate [expr { 1 / 16.0 }] \
                              watch_gate [expr { 11 / $probe_period }] sequence_gate [expr { 11 / $probe_period }]] {
    set_power_activity -pins [get_pins $gate.gate/GCLK] -activity [expr { 2 * $pulses }] -duty [expr { $pulses / 2 }]
  }
  set counter_bits 0
  foreach cell [all_registers] {
    set name [get_full_name $cell]
    if { [regexp {^run_first\$} $name] } {
      set bit 0
    } elseif { [regexp {^run_low\[(\d+)\]\$} $name -> index] } {
      set bit [expr { $index + 1 }]
    } elseif { [regexp {^run_high\[(\d+)\]\$} $name -> index] } {
      set bit [expr { $index + 4 }]
    } else {
      continue
    }
    set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] \
      -activity [expr { 1.0 / (1 << $bit) }] -duty 0.5
    incr counter_bits
  }
  if { $counter_bits != 16 } {
    error "found $counter_bits of the run counter's 16 registers"
  }
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  puts $report [format "power_internal_uw %.4f" [expr { $internal * 1e6 }]]
  puts $report [format "power_switching_uw %.4f" [expr { $switching * 1e6 }]]
  puts $report [format "power_leakage_uw %.4f" [expr { $leakage * 1e6 }]]
  puts $report [format "power_uw %.4f" [expr { $total * 1e6 }]]

  # the same power split among registers on the ungated clock, gated registers and the clock tree
  lassign [clock_domains] always_on gated tree
  set parts [list always_on_registers $always_on gated_registers $gated clock_tree $tree]
  foreach { name cells } $parts {
    set sum 0.0
    foreach cell $cells {
      set sum [expr { $sum + [lindex [sta::instance_power $cell [sta::cmd_scene]] 3] }]
    }
    puts $report [format "power_%s_uw %.4f" $name [expr { $sum * 1e6 }]]
    puts $report "count_$name [llength $cells]"
  }
}
close $report
