# input_slew (ns) and output_load (pF) are set per corner by sta/time_path.tcl
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [get_ports in]
set_output_delay 0 -clock virtual [get_ports out]
set_input_transition $input_slew [get_ports in]
set_load $output_load [get_ports {out}]

# SENSITISING SIDE INPUTS
set_case_analysis 1 [get_ports tie_hi]
set_case_analysis 0 [get_ports tie_lo]
