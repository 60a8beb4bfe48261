# hulrc_logic on clk_sc
current_design hulrc_logic

# clk_sc is 4 MHz in lock but about 22 MHz (46 ns) while the loop pulls in
# from the VCO's top rail after reset, so we close at 40 ns.
set clk_period 40
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers, loads and derates
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# The chop flop in hulrc_div4 samples chop_count mid-phase, half a period
# after clk. pdm switches R2 and gets the same budget.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {$clk_period / 2}] [get_ports {pdm chop_count}]
set_output_delay {*}$outside -min 0.0 [get_ports {pdm chop_count}]

# The code is static after trim and rst_n is asynchronous, so neither has a
# clocked launch. Both keep a bound of half the period with no hold check.
set quiet_inputs [get_ports {code[*] rst_n}]
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency -from $quiet_inputs
set_false_path -hold -from $quiet_inputs
