# ---------------------------------------------------------------------------
# constraint.sdc  timing constraints of rendi_ctrl
# ---------------------------------------------------------------------------

current_design rendi_ctrl

# Clock
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 [all_outputs]

# Port budgets
# Every input may change right at the clock edge, so no credit is taken for the
# source's own clock latency. cal, raw, load and rst_n release are timed like
# the rest although cal, raw and load pass two-stage synchronisers.
set_input_delay  -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock clk -min 0.0                    $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                    [all_outputs]
