current_design skiaz_ctrl

set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.15 [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set data_inputs [get_ports {rst_n speed_req q}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.02 [all_outputs]

# the comparator's output register is clocked by rclk, 0.3 ns after clk falls, so q
# lands in the second half of the cycle. The early figure is that edge at the fast corner.
set_input_delay -max 11.5 -clock clk [get_ports q]
set_input_delay -min 10.3 -clock clk [get_ports q]

# reset comes from a register on clk and is timed by recovery and removal
set_input_delay -max 1.5 -clock clk [get_ports rst_n]
set_input_delay -min 0.1 -clock clk [get_ports rst_n]

# speed_req is asynchronous and feeds only the first flop of its synchronizer
set_input_delay 0 -clock clk [get_ports speed_req]
set_false_path -from [get_ports speed_req]

# the peripheral's registers on clk
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
