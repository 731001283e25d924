# Test mode constraints

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Budget 30% of the period outside the block on every input and output.
# EN and TEST also clear the EN synchroniser, so this budget bounds its recovery and removal checks.
set io_delay 30
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]

# Drive and load as the neighbouring logic
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

# Derate cells and nets 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
