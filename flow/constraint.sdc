current_design tgc_ramp

# 20 MHz
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
# jitter and margin: each edge's jitter bears on setup; hold compares one edge with itself
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# inputs come from flip-flops of the same clock (the register interface and the fire
# source): at most 20 % of the period late, at least 1 ns after the edge; code and ramping
# go to the level shifters and the DAC's switch drivers, which must see them by 80 % of it
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {$clk_period * 0.2}] -clock clk $inputs
set_input_delay -min 1.0 -clock clk $inputs
set_output_delay -max [expr {$clk_period * 0.2}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# 5 % derate on every cell and net delay: late paths 5 % slower, early ones 5 % faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
