# The caller sets library (cond_arcs.lib, cond_slews.lib or side_slews.lib), side_b (0 or 1),
# cond_default_arcs (0 or 1) and optionally disable_constant (1 to run sta/case_analysis.tcl),
# then sources this file.
set folder [file dirname [file normalize [info script]]]

if {!$cond_default_arcs} {
  set sta_cond_default_arcs_enabled 0
}

read_liberty $folder/$library
read_verilog $folder/cond_arcs.v
link_design cond_arcs

create_clock -name virtual -period 1
set_input_delay 0 -clock virtual [get_ports A]
set_output_delay 0 -clock virtual [get_ports Y]
set_case_analysis $side_b [get_ports B]
if {[info exists disable_constant] && $disable_constant} {
  source [file join $folder .. .. sta case_analysis.tcl]
  puts "DISABLED [disable_constant_arcs]"
}

# A TO Y ARRIVAL AND Y SLEW
set path_end [lindex [find_timing_paths -from [get_ports A] -to [get_ports Y] -path_delay max] 0]
set arrival [get_property [lindex [get_property $path_end points] end] arrival]
set pin [get_pins u1/Y]
puts "COND_ARCS side_b=$side_b cond_default_arcs=$::sta_cond_default_arcs_enabled delay=$arrival\
  rise=[get_property $pin slew_max_rise] fall=[get_property $pin slew_max_fall]"
