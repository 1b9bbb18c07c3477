# Stage delays of one path under a chosen delay calculator

source [file join [file dirname [info script]] design.tcl]

# Read, link and constrain the design
hazewatch_link [hazewatch_parameter liberty] [hazewatch_parameter design] [hazewatch_parameter top]
set_input_transition [hazewatch_parameter input_slew] [all_inputs]
set_load [hazewatch_parameter load] [all_outputs]

# Select the delay calculator
set calculator [hazewatch_parameter calculator]
if {[lsearch -exact [sta::delay_calc_names] $calculator] < 0} {
  error "delay calculator $calculator is not one of [sta::delay_calc_names]"
}
set_delay_calculator $calculator
puts "hazewatch calculators [sta::delay_calc_names]"
puts "hazewatch calculator $calculator"

# Report the longest path that starts on the given input edge
set edge [hazewatch_parameter edge]
if {$edge ne "rise" && $edge ne "fall"} {
  error "HAZEWATCH_EDGE is $edge, not rise or fall"
}
sta::redirect_string_begin
report_checks -unconstrained -${edge}_from [all_inputs] -group_path_count 1 -fields {slew cap input_pins} \
  -digits 6 -format full
set report [sta::redirect_string_end]
puts "hazewatch report"
puts -nonewline $report

# Give every instance output of the report on its own line
# Input pin lines carry no load figure, so only lines with four numbers are stage outputs.
set number {-?[0-9]+\.[0-9]+}
set figures "\\s*($number)[string repeat "\\s+($number)" 3]"
set stage_pattern "^$figures\\s+(\[v^\])\\s+(\\S+)/(\\S+)\\s+\\((\\S+)\\)\\s*\$"
puts "hazewatch stages"
set count 0
foreach line [split $report "\n"] {
  if {[regexp $stage_pattern $line -> cap slew delay time mark instance pin cell]} {
    set output_edge [expr {$mark eq "^" ? "rise" : "fall"}]
    puts "stage $instance $pin $cell $output_edge cap $cap slew $slew delay $delay time $time"
    incr count
  }
  if {[regexp "^\\s*($number)\\s+data arrival time\\s*\$" $line -> arrival]} {
    puts "arrival $arrival"
  }
}
if {$count == 0} {
  error "report_checks gave no stage for a $edge input"
}
puts "hazewatch done"
