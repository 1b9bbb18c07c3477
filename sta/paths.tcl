# Timed path of a small structural design

source [file join [file dirname [info script]] design.tcl]

# Read, link and constrain the design
hazewatch_link [hazewatch_parameter liberty] [hazewatch_parameter design] [hazewatch_parameter top]
set mode [hazewatch_parameter mode]
set input_slew [hazewatch_parameter input_slew]
set load [hazewatch_parameter load]
set_input_transition $input_slew [all_inputs]
set_load $load [all_outputs]

# Report one path of each input edge between markers, each pin passed on its given edge
proc report_path {marker edge from through to} {
  set arguments [list -unconstrained -${edge}_from [get_ports $from]]
  foreach item $through {
    lassign [split $item :] pin pin_edge
    lappend arguments -${pin_edge}_through [get_pins $pin]
  }
  lappend arguments -to [get_ports $to]
  puts "hazewatch $marker"
  report_checks {*}$arguments -fields {cap slew} -digits 6 -format full
}

if {$mode eq "longest"} {

  # Report the longest path that starts on the given input edge, which also times the graph
  set edge [hazewatch_parameter edge]
  puts "hazewatch longest"
  report_checks -unconstrained -${edge}_from [all_inputs] -group_path_count 1 -fields {cap slew} -digits 6 \
    -format full

  # Give the worst delay of every arc of the timing graph, cells and wires alike
  puts "hazewatch arcs"
  set pins [concat [get_ports *] [get_pins -of_objects [get_cells *]]]
  foreach pin $pins {
    foreach timing_edge [get_timing_edges -from $pin] {
      set from [get_full_name [$timing_edge from_pin]]
      set to [get_full_name [$timing_edge to_pin]]
      foreach arc [$timing_edge timing_arcs] {
        set delays [$timing_edge arc_delay_strings $arc 0 6]
        puts "arc $from $to [$arc from_edge_name] [$arc to_edge_name] [lindex $delays end]"
      }
    }
  }
} elseif {$mode eq "path"} {
  foreach edge {rise fall} {
    set name HAZEWATCH_THROUGH_[string toupper $edge]
    set through [expr {[info exists ::env($name)] ? $::env($name) : ""}]
    report_path $edge $edge [hazewatch_parameter from] $through [hazewatch_parameter to]
  }
} else {
  error "unknown mode $mode"
}
puts "hazewatch done"
