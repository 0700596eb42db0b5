# sar_cal constraints

current_design sar_cal

set period 1000.0
set io_budget [expr {0.2 * $period}]

# Clock at 1 MHz
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Reset release
# rstn keeps its recovery and removal checks because the block has no reset
# synchroniser. The periphery must release it from a register on clk.
set_input_delay -clock clk -max $io_budget [get_ports rstn]
set_input_delay -clock clk -min 1.0 [get_ports rstn]

# Comparator input
# hit is asynchronous and feeds the two-flop synchroniser. Its wire to the first stage
# is bounded and its hold check is dropped.
set_input_delay -clock clk 0.0 [get_ports hit]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports hit]
set_false_path -hold -from [get_ports hit]

# Outputs
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
