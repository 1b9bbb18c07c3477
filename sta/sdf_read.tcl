# SDF read-back on a fresh OpenSTA start

source [file join [file dirname [info script]] sdf_design.tcl]
hazewatch_read_design
read_sdf [hazewatch_parameter sdf]

# Report the annotated arcs
puts "hazewatch arcs"
hazewatch_report_arcs [hazewatch_parameter report_digits]
puts "hazewatch done"
