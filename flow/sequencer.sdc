# ----------------------------------------------------------------------
# sequencer.sdc
# Bench clock, port budgets and derates of the sequencer
# ----------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# Clock
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# Drivers and loads
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Port budgets
# The logic outside runs on the same 10 MHz clock and is given a fifth of the
# period (20 ns) on each side, which covers pads and board wiring and still
# leaves the sequencer most of the cycle. enable is asynchronous and meets a
# two-flop synchroniser, and the same budget only bounds its wire.
set outside_share 0.2
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {$clk_period * $outside_share}] $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $outside_share}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
