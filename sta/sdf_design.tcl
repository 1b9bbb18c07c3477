# Design set-up and reports shared by the SDF write and read-back runs

source [file join [file dirname [info script]] design.tcl]

# Read, link and constrain the design
proc hazewatch_read_design {} {
  hazewatch_link [hazewatch_parameter liberty] [hazewatch_parameter netlist] [hazewatch_parameter top]
  set_input_transition -rise [hazewatch_parameter rise_slew] [all_inputs]
  set_input_transition -fall [hazewatch_parameter fall_slew] [all_inputs]
  set_load [hazewatch_parameter load] [all_outputs]
}

# Print the slews at every instance input
proc hazewatch_report_slews {digits} {
  foreach instance [get_cells *] {
    set prefix "slew [get_full_name $instance] [get_property $instance ref_name]"
    foreach pin [get_pins -of_objects $instance -filter "direction == input"] {
      set values {}
      foreach property {slew_min_rise slew_min_fall slew_max_rise slew_max_fall} {
        lappend values [format "%.${digits}f" [get_property $pin $property]]
      }
      puts "$prefix [get_property $pin lib_pin_name] [join $values]"
    }
  }
}

# Print every arc of every instance
# Walk the timing graph with the methods that report_edges uses, since no public command prints
# the delay and the annotation flag of each arc.
proc hazewatch_report_arcs {digits} {
  set scene [sta::cmd_scene]
  foreach instance [get_cells *] {
    set prefix "arc [get_full_name $instance] [get_property $instance ref_name]"
    foreach pin [get_pins -of_objects $instance -filter "direction == input"] {
      set from [get_property $pin lib_pin_name]
      foreach vertex [$pin vertices] {
        set edges [$vertex out_edge_iterator]
        while {[$edges has_next]} {
          set edge [$edges next]
          if {[$edge role] ne "combinational"} {
            error "[get_full_name $pin] has a [$edge role] arc, which the SDF check does not read"
          }

          # Mark the default group
          set condition [$edge cond]
          if {$condition eq ""} {
            set condition "-"
          } elseif {[regexp {\s} $condition]} {
            error "condition '$condition' of [get_full_name $pin] holds a blank"
          }
          set to [get_name [[[$edge to] pin] port]]

          # Convert from seconds, which arc_delay returns whatever the command units
          foreach arc [$edge timing_arcs] {
            set values {}
            foreach bound {min max} {
              lappend values [format "%.${digits}f" [expr {[$edge arc_delay $arc $scene $bound] * 1e9}]]
              lappend values [$edge delay_annotated $arc $scene $bound]
            }
            puts "$prefix $from $to $condition [$edge sense] [$arc from_edge_name] [$arc to_edge_name] [join $values]"
          }
        }
        $edges finish
      }
    }
  }
}
