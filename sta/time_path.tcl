# The caller sets library, netlist, top, sdc, input_slew (ns), output_load (pF) and either spef
# (with sdf_out for the SDF to write, or "") or sdf_in, then sources this file. An empty spef
# leaves every net a lumped load of its pins.
read_liberty $library
read_verilog $netlist
link_design $top
read_sdc $sdc
source [file join [file dirname [info script]] case_analysis.tcl]
puts "DISABLED [disable_constant_arcs]"
if {[info exists sdf_in]} {
  read_sdf $sdf_in
} elseif {$spef ne ""} {
  read_spef $spef
}

# ARRIVALS ALONG THE PATH, EACH LAUNCH EDGE
# Pin names and arrivals are copied out before any pin property is read, because reading
# one searches again and frees the path objects.
set points {}
foreach launch {rise fall} {
  set ends [find_timing_paths -${launch}_from [get_ports in] -to [get_ports out] -path_delay max]
  if {[llength $ends] != 1} {
    error "[llength $ends] paths from the $launch launch of in to out"
  }
  foreach point [get_property [lindex $ends 0] points] {
    lappend points [list $launch [get_full_name [get_property $point pin]] [get_property $point arrival]]
  }
}

# Ports carry no arrival or slew property, so their lines hold the path's arrival alone.
foreach item $points {
  lassign $item launch name arrival
  set pin [get_pins -quiet $name]
  if {$pin eq ""} {
    puts "POINT launch=$launch port=$name arrival=$arrival"
    continue
  }
  puts "POINT launch=$launch pin=$name arrival=$arrival\
    rise_arrival=[get_property $pin arrival_max_rise] fall_arrival=[get_property $pin arrival_max_fall]\
    rise_slew=[get_property $pin slew_max_rise] fall_slew=[get_property $pin slew_max_fall]"
}

if {[info exists sdf_out] && $sdf_out ne ""} {
  write_sdf -no_timestamp -no_version -digits 6 $sdf_out
}
puts "TIMED $top"
