# Design set-up shared by the OpenSTA scripts of hazewatch

# Read one parameter from the environment
proc hazewatch_parameter {name} {
  set variable HAZEWATCH_[string toupper $name]
  if {![info exists ::env($variable)] || $::env($variable) eq ""} {
    error "$variable is not set"
  }
  return $::env($variable)
}

# Read and link a netlist, refusing a black box, and take ns and pF whatever the library units
proc hazewatch_link {liberty netlist top} {
  read_liberty $liberty
  read_verilog $netlist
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
  set_cmd_units -time ns -capacitance pF
}
