# SDF write from one Liberty and one mapped netlist

source [file join [file dirname [info script]] sdf_design.tcl]
hazewatch_read_design
set digits [hazewatch_parameter report_digits]

# Report slews and arcs
puts "hazewatch slews"
hazewatch_report_slews $digits
puts "hazewatch arcs"
hazewatch_report_arcs $digits

# Write the SDF without its date, so that the same inputs give the same file
write_sdf -digits [hazewatch_parameter sdf_digits] -no_timestamp [hazewatch_parameter sdf]
puts "hazewatch done"
