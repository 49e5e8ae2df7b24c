# seq: timing constraints
# The companion chip writes CODE and reads NULL_CODE and DONE on the rising edge of this same
# 10 MHz clock: its outputs settle 2 ns to 30 ns after the edge and its inputs need 30 ns before the
# next one, board delay included; CMPQ from the comparator settles within the same budget.

# Create the clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Budget the synchronous ports
set_input_delay -clock clk -max 30 [get_ports {code[*] cmpq}]
set_input_delay -clock clk -min 2 [get_ports {code[*] cmpq}]
set_output_delay -clock clk -max 30 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The first stage of the test synchroniser samples TEST at any time: no path to time.
set_false_path -from [get_ports test]
# RST_N clears the reset synchroniser at any time, and its release reaches the block through that
# synchroniser's two stages: no path to time.
set_false_path -from [get_ports rst_n]
