# Test sequencer, tclk at 66.7 MHz from the tester
current_design sequencer

# The platform reads synthesis's target from a line that sets clk_period
set clk_period 15.0
create_clock -name tclk -period $clk_period [get_ports tclk]
set_clock_uncertainty -setup 0.2 [get_clocks tclk]
set_clock_uncertainty -hold 0.05 [get_clocks tclk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The tester drives test_en on a timing-set edge 2 ns after tclk rises, give or take 1 ns of
# edge placement and probe-card skew. It strobes test_done 4 ns ahead of the next edge, and
# sel_i and sel_q, which only steer the analog test mux, get the same budget.
set_input_delay -clock tclk -max 3.0 [get_ports test_en]
set_input_delay -clock tclk -min 1.0 [get_ports test_en]
set_output_delay -clock tclk -max 5.0 [all_outputs]
set_output_delay -clock tclk -min 0.0 [all_outputs]
