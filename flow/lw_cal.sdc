current_design lw_cal

create_clock -name clk -period 1250 [get_ports clk]

# the slicer decides on the rising edge, within 100 ns, and lw_cal samples on the falling one
set_input_delay -max 150 -clock clk [get_ports d]
set_input_delay -min 20 -clock clk [get_ports d]
set_input_delay 250 -clock clk [get_ports margin*]

# RST_N is released and SPEED is sampled through two-flop synchronisers
set_false_path -from [get_ports {rst_n speed}]

set_output_delay 250 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {d margin* rst_n speed}]
set_load 0.005 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
