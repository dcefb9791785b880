# ============================================================================
# constraint.sdc  sequencer timing at 10 MHz
# ============================================================================

set period 100.0

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# en clears every flop at once and only its release is synchronised, so it
# keeps a bound on its wire and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# The outputs move on the falling edge and the clock generator needs run
# settled before clk rises, so they are timed to the rising edge.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
