# CLOCK
# 100 MHz. The flow sources this file again once the clock tree is built, and the port
# delays then count from the mean clock arrival at the registers.
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# 10 fF on each output: a phase line drives one level shifter, a code line the readout.
set inputs [list [get_ports rst_n] [get_ports q] [get_ports count*]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
# count and rst_n come from registers on this clock.
set_input_delay {*}$outside -max 2.0 [list [get_ports rst_n] [get_ports count*]]
set_input_delay {*}$outside -min 0.2 [list [get_ports rst_n] [get_ports count*]]
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The latch output q is asynchronous and enters through a two-flop synchroniser; its path
# to the first stage keeps a bound of one clock period, and no hold check.
set_input_delay {*}$outside 0.0 [get_ports q]
set_max_delay 10 -ignore_clock_latency -from [get_ports q]
set_false_path -hold -from [get_ports q]
