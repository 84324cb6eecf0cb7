# March C- engine constraints

current_design march_bist

# clock at the bench period scaled by the chain's delay ratio
set clk_period $::env(MARCH_BIST_PERIOD_NS)
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5% on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Q comes from the macro's read latches, which the specification allows
# 20 ns of the 40 ns bench period, and TEST is held to the same half period.
# The outputs feed the macro's input mux and flops, and the chip's DONE, FAIL
# and FAIL_ADDR pins, so 20% of the period is kept for the mux and setup.
set_input_delay [expr {0.5 * $clk_period}] -clock clk [get_ports {q[*] test}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
