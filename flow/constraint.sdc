# Inscad SAR constraints

current_design inscad_sar

# CLK_SAR from the clock generator
set period 200
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads of the analog blocks
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# CMP settles within 5 ns of the CLK edge, and CLK_SAR follows that edge by 10 to 30 ns,
# so CMP changes 170 to 195 ns after the CLK_SAR edge before it
set_input_delay -max [expr {$period - 10 + 5}] -clock clk [get_ports cmp]
set_input_delay -min [expr {$period - 30}] -clock clk [get_ports cmp]

# The steering enables and TRACK must reach their switches within 10 ns of CLK_SAR,
# so the accumulators settle before CLK falls
set switch_outputs [get_ports {en_p[*] en_n[*] track}]
set_output_delay -max [expr {$period - 10}] -clock clk $switch_outputs
set_output_delay -min 0 -clock clk $switch_outputs

# START switches the bias start-up drive off in the wake TRACK, which gives it the switches' budget
set start_output [get_ports start]
set_output_delay -max [expr {$period - 10}] -clock clk $start_output
set_output_delay -min 0 -clock clk $start_output

# DOUT and DONE are read on CLK, which comes up to 30 ns ahead of the next CLK_SAR edge,
# and a further 20 ns is left for the wiring and setup of the reading logic
set code_outputs [get_ports {dout[*] done}]
set_output_delay -max 50 -clock clk $code_outputs
set_output_delay -min 0 -clock clk $code_outputs

# RST_N is released asynchronously into the two-flop synchronizer, so its path there is only
# bounded and has no hold check
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
