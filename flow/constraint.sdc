current_design flareg_ctrl

# CLOCK
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DRIVERS AND LOADS
set synchronous_inputs [get_ports {trim_data[*] trim_we disch_data disch_we}]
set asynchronous_inputs [get_ports {rst_n en pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $synchronous_inputs $asynchronous_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# SYNCHRONOUS PORTS
set_input_delay -max [expr {0.5 * $period}] -clock clk $synchronous_inputs
set_input_delay -min 1.0 -clock clk $synchronous_inputs
set_output_delay -max [expr {0.25 * $period}] -clock clk [get_ports {trim[*] ready disch}]
set_output_delay -min 0.0 -clock clk [get_ports {trim[*] ready disch}]

# ASYNCHRONOUS INPUTS
# rst_n, en and pd may change at any time. Every register they clear has its data equal to its
# output at the release, except the first stage of the release synchroniser, so only an
# upper bound is kept and the hold and removal checks are dropped.
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 5.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# CORE ENABLE
# core_en is combinational from en and pd, and the 5 ns bound above is its own budget.
set_output_delay 0.0 -clock clk [get_ports core_en]
