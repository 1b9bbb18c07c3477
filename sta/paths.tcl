# Timed path of a small structural design

# Read the parameters hazewatch passes in the environment
foreach name {HAZEWATCH_LIBERTY HAZEWATCH_DESIGN HAZEWATCH_TOP HAZEWATCH_INPUT_SLEW HAZEWATCH_LOAD HAZEWATCH_MODE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set liberty $::env(HAZEWATCH_LIBERTY)
set design $::env(HAZEWATCH_DESIGN)
set top $::env(HAZEWATCH_TOP)
set input_slew $::env(HAZEWATCH_INPUT_SLEW)
set load $::env(HAZEWATCH_LOAD)
set mode $::env(HAZEWATCH_MODE)

# Read and link the design
read_liberty $liberty
read_verilog $design
if {![link_design $top]} {
  error "cannot link $top"
}

# Refuse a black box, which OpenSTA links with only a warning
foreach instance [get_cells *] {
  set cell [get_property $instance liberty_cell]
  if {$cell eq "" || $cell eq "NULL"} {
    error "instance [get_full_name $instance] of [get_property $instance ref_name] has no Liberty cell"
  }
}

# Take the parameters in ns and pF whatever the library units
set_cmd_units -time ns -capacitance pF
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
  foreach name {HAZEWATCH_FROM HAZEWATCH_TO} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
      error "$name is not set"
    }
  }
  foreach edge {rise fall} {
    set name HAZEWATCH_THROUGH_[string toupper $edge]
    set through [expr {[info exists ::env($name)] ? $::env($name) : ""}]
    report_path $edge $edge $::env(HAZEWATCH_FROM) $through $::env(HAZEWATCH_TO)
  }
} else {
  error "unknown mode $mode"
}
puts "hazewatch done"
