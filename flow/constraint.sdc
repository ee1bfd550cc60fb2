current_design spelf_ctrl

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# late paths 5 percent slower and early paths 5 percent faster, cells and nets alike
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
