current_design tempo_search

# CLOCK
create_clock -name ref_clk -period 100 [get_ports ref_clk]
set_clock_uncertainty 0.25 [get_clocks ref_clk]
set_clock_transition 0.5 [get_clocks ref_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# rst_n, start and clk_in are asynchronous to ref_clk and each enters through its own
# two-register synchroniser, so only a bound on their delay is kept, not a hold check.
set asynchronous [get_ports {rst_n start clk_in}]
set_input_delay 0 -clock ref_clk $asynchronous
set_max_delay 20 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

set_output_delay -max 20 -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]
