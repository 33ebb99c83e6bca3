# Routed timing at one corner

# Load the routed design
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Read the derate back from the timer
# The timer has no query for it, so its own constraints are written out and the derate
# lines read back. A derate limited to clocks, data or checks is not expected here and
# stops the run, because the figures below would not say what it covers.
write_sdc $::env(FLOW_SDC_READBACK)
set handle [open $::env(FLOW_SDC_READBACK)]
set derate [dict create]
foreach line [split [read $handle] "\n"] {
  if {![string match "set_timing_derate *" $line]} {
    continue
  }
  set kinds {cell net}
  set sides {}
  set value ""
  foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
    switch -- $word {
      -cell_delay { set kinds {cell} }
      -net_delay { set kinds {net} }
      -early { lappend sides early }
      -late { lappend sides late }
      default {
        if {[string is double -strict $word]} {
          set value $word
        } else {
          error "unexpected derate form: $line"
        }
      }
    }
  }
  if {$value eq "" || [llength $sides] == 0} {
    error "unexpected derate form: $line"
  }
  puts "timing derate: $line"
  foreach kind $kinds {
    foreach side $sides {
      dict set derate $kind $side $value
    }
  }
}
close $handle

# Report the weakest derate of cells and nets
foreach side {early late} {
  set weakest ""
  foreach kind {cell net} {
    if {![dict exists $derate $kind $side]} {
      error "no $side derate on $kind delays"
    }
    set value [dict get $derate $kind $side]
    if {$weakest eq "" || ($side eq "early" && $value > $weakest) || ($side eq "late" && $value < $weakest)} {
      set weakest $value
    }
  }
  puts "derate_$side = $weakest"
}

# Report worst slacks
puts "corner = $::env(FLOW_CORNER)"
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
