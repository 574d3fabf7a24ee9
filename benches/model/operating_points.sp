operating_points: trim step and precharge level of the channel
* ----------------------------------------------------------------------
* operating_points.sp
* Channel operating points at two trim codes and in precharge
* ----------------------------------------------------------------------
* The precharged point is the level that a precharge of any length ends
* at, so it is taken from an operating point rather than a transient.

.param trim_code = 32
.param rf_amp    = 0
.param t_rf      = 0

.include benches/common/direct_channel.spice

.control
save v(out) v(vref) v(det_out) v(rep_out) v(vdd_logic_source)
op
let logic_value = v(vdd_logic_source)
set logic_level = $&logic_value

* ----------------------------------------------------------------------
* Codes 31 and 32, precharge released
* ----------------------------------------------------------------------
set trim_apply = 31
.include benches/common/trim_apply.ctl
op
let difference = v(rep_out) - v(det_out)
let balance    = v(out) - v(vref)
set difference_31 = $&difference
set balance_31    = $&balance

set trim_apply = 32
.include benches/common/trim_apply.ctl
op
let difference = v(rep_out) - v(det_out)
let balance    = v(out) - v(vref)
set difference_32 = $&difference
set balance_32    = $&balance

* ----------------------------------------------------------------------
* Precharge held, code 32
* ----------------------------------------------------------------------
alter vprecharge dc = $logic_level
op
let balance = v(out) - v(vref)
set balance_precharged = $&balance

echo "difference_31 = $difference_31"
echo "difference_32 = $difference_32"
echo "balance_31 = $balance_31"
echo "balance_32 = $balance_32"
echo "balance_precharged = $balance_precharged"
.endc

.end
