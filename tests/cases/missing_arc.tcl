set folder [file dirname [file normalize [info script]]]

# The caller may set liberty to try another library file.
if {![info exists liberty]} {
  set liberty $folder/missing_arc.lib
}

read_liberty $liberty
read_verilog $folder/missing_arc.v
link_design missing_arc

create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports {A B}]
set_output_delay 0 -clock vclk [get_ports Y]

# B TO Y
set path_end [lindex [find_timing_paths -from [get_ports B] -to [get_ports Y] -path_delay max] 0]
set arrival [get_property [lindex [get_property $path_end points] end] arrival]
puts "MISSING_ARC from=B arrival=$arrival"
puts "MISSING_ARC begin report_checks -from B"
report_checks -from [get_ports B] -to [get_ports Y]
puts "MISSING_ARC end report_checks -from B"

# A TO Y
set path_ends [find_timing_paths -from [get_ports A] -to [get_ports Y] -path_delay max]
puts "MISSING_ARC from=A paths=[llength $path_ends]"
puts "MISSING_ARC begin report_checks -from A"
report_checks -from [get_ports A] -to [get_ports Y]
puts "MISSING_ARC end report_checks -from A"

# SETUP CHECKS
puts "MISSING_ARC begin check_setup"
check_setup -verbose
puts "MISSING_ARC end check_setup"
