# Timed path of a small structural design

# Read the parameters hazewatch passes in the environment
foreach name {HAZEWATCH_LIBERTY HAZEWATCH_DESIGN HAZEWATCH_TOP HAZEWATCH_INPUT_SLEW HAZEWATCH_LOAD} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set liberty $::env(HAZEWATCH_LIBERTY)
set design $::env(HAZEWATCH_DESIGN)
set top $::env(HAZEWATCH_TOP)
set input_slew $::env(HAZEWATCH_INPUT_SLEW)
set load $::env(HAZEWATCH_LOAD)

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
set_input_transition $input_slew [get_ports in]
set_load $load [get_ports out]

# Report each input edge between markers
foreach edge {rise fall} {
  puts "hazewatch path $edge"
  report_checks -unconstrained -${edge}_from [get_ports in] -to [get_ports out] \
    -fields {cap slew} -digits 6 -format full
}
puts "hazewatch done"
