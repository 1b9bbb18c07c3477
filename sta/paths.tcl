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

  # Find the longest path of the whole design
  puts "hazewatch longest"
  report_checks -unconstrained -group_path_count 1 -fields {cap slew} -digits 6 -format full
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
