current_design tavac_control

set period 50.0

create_clock -name clk -period $period [get_ports clk]

# comp settles within 5 ns of the falling edge that fires the latch
set_input_delay 5.0 -clock clk -clock_fall [get_ports comp]

# PD resets the synchroniser asynchronously and is released through it
set_input_delay 0.0 -clock clk [get_ports pd]
set_false_path -from [get_ports pd]

# REFINE is read on the clock at the start of each conversion
set_input_delay [expr 0.2 * $period] -clock clk [get_ports refine]

set_output_delay [expr 0.2 * $period] -clock clk [all_outputs]
set_load 0.010 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {comp pd refine}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
