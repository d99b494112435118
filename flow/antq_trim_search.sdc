# timing of the trim search on the tester's 50 MHz clock
current_design antq_trim_search

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# The tester drives and strobes our pins through its pin electronics and cables, which take about
# a quarter of the 20 ns cycle on each side. Its inputs change no earlier than 1 ns after the edge.
set io_delay [expr {0.25 * $clk_period}]
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 1.0 -clock clk $inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# rst_n clears the registers asynchronously, but the tester releases it on a clock edge like any
# other input, so recovery and removal are timed through the same input delay

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
