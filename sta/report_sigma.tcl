# The caller sets library, netlist, input_pin, output_pin, input_slew and output_load (library
# units), then sources this file.
read_liberty $library
read_verilog $netlist
link_design one_cell
set sta_pocv_mode normal
set_input_transition $input_slew [get_ports in]
set_load $output_load [get_ports out]
report_dcalc -from u1/$input_pin -to u1/$output_pin -digits 12
puts "SIGMA REPORTED"
