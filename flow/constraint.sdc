current_design bandtrim_cal

# CLOCKS
create_clock -name clk_ref -period 666.7 [get_ports clk_ref]
create_clock -name clk_osc -period 55 [get_ports clk_osc]
set_clock_uncertainty 0.2 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_input_delay 0 -clock clk_ref [get_ports en]
set_output_delay 100 -clock clk_ref [get_ports done]
set_output_delay 10 -clock clk_osc [get_ports code*]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# CROSSINGS
# The gate, the alive report and the decision flag each pass a two-flop synchroniser, and EN is
# released through one in each domain. Each path is bounded to a fraction of the fast period
# rather than cut, so placement cannot stretch it, and has no hold check.
set_max_delay 20 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_osc]
set_max_delay 20 -ignore_clock_latency -from [get_clocks clk_osc] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_osc]
set_false_path -hold -from [get_clocks clk_osc] -to [get_clocks clk_ref]
