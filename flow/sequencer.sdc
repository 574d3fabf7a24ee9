# ----------------------------------------------------------------------
# sequencer.sdc
# Bench clock, port budgets and derates of the sequencer
# ----------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# Clock
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# Jitter of the outside clock and a margin for the tree as built
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# Drivers and loads
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Port budgets
# The logic outside runs on the same 10 MHz clock and is given a fifth of the
# period (20 ns) on each side, which covers pads and board wiring and still
# leaves the sequencer most of the cycle.
set outside_share 0.2
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {$clk_period * $outside_share}] $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $outside_share}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Asynchronous inputs
# enable and rst_n change at any time and each meets a two-flop synchroniser,
# so no path starts at them.
set_false_path -from [get_ports {enable rst_n}]

# trim_in window
# The code is loaded only on leaving power-down, on the third rising clock
# edge after enable rises, behind the two synchroniser edges, which is 2 to 3
# clock periods after the rise. An enable that rises inside the first flop's
# aperture can be caught one edge later, and the code is then loaded on the
# fourth edge, just over 3 periods after the rise. trim_in must be stable from
# two clock cycles before enable rises until ready rises, a window that holds
# the loading edge with margin on both sides. The port is still timed against
# every clock edge as a synchronous input, which is stricter than needed.

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
