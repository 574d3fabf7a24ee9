* ----------------------------------------------------------------------
* middlebrook.ctl
* Middlebrook loop gain from two injections
* ----------------------------------------------------------------------

* Voltage injection
alter $voltage_injection_a acmag=1
alter $voltage_injection_b acmag=1
ac dec 40 10 1g
set plot_v = $curplot
alter $voltage_injection_a acmag=0
alter $voltage_injection_b acmag=0

* Current injection
alter $current_injection acmag=1
ac dec 40 10 1g
alter $current_injection acmag=0

* Each injection is 1 A, so the voltage pair acts as a series source of
* series_resistance volts between drive_node and feedback_node.
let v_ret  = {$plot_v}.v($drive_node)
let t_v    = -v_ret / (v_ret + $series_resistance)
let i_fwd  = (v($drive_node) - v($feedback_node)) / $series_resistance
let t_i    = (1 - i_fwd) / i_fwd
let t_loop = (t_v * t_i - 1) / (t_v + t_i + 2)
let t_mag  = mag(t_loop)
let t_db   = db(t_loop)
let t_deg  = 180 / pi * cph(t_loop)
