# List every edge variant of the longest paths of a design, for the ranking test

source [file join [file dirname [info script]] .. .. sta design.tcl]

# Read, link and constrain the design as sta/paths.tcl does
hazewatch_link [hazewatch_parameter liberty] [hazewatch_parameter design] [hazewatch_parameter top]
set_input_transition [hazewatch_parameter input_slew] [all_inputs]
set_load [hazewatch_parameter load] [all_outputs]

# Report the paths without merging the variants of one chain of pins
set edge [hazewatch_parameter edge]
set count [hazewatch_parameter count]
report_checks -unconstrained -${edge}_from [all_inputs] -group_path_count $count -endpoint_path_count $count \
  -fields {cap slew} -digits 6 -format full
