* ----------------------------------------------------------------------
* detector_response.ctl
* Q1's current change under RF and the load
* ----------------------------------------------------------------------
* Q1's current is read at the core's det_emitter port. The load is taken as
* the drop over the emitter current, so the base current cancels in the
* responsivity for a constant beta. The HBT nodes are written to det.raw,
* because their names differ between views.
save v(vdd) v(det_out) i(vemitter)
.include benches/common/hbt_saves_core.ctl

* ----------------------------------------------------------------------
* RF-off operating point and load
* ----------------------------------------------------------------------
op
let ic_op  = i(vemitter)
let r_load = (v(vdd) - v(det_out)) / ic_op
set r_load = $&r_load

* ----------------------------------------------------------------------
* RF transient, about 85 points a cycle
* ----------------------------------------------------------------------
* 0.125 ps at 94 GHz, scaled with the period
let step_value = 0.125p * 94g / $&f_rf
set rf_step = $&step_value
tran $rf_step $&t_stop 0 $rf_step
write det.raw
let icq = i(vemitter)
meas tran ic_off avg icq from=10p to=$&t_on
let t_from = $&t_stop - $&n_cycles / $&f_rf
meas tran ic_on avg icq from=$&t_from to=$&t_stop

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
let r_load      = $r_load
let resp_kvw    = (ic_on - ic_off) * r_load / $&p_avail / 1e3
let ic_ua       = ic_off * 1e6
let r_load_kohm = r_load / 1e3
print resp_kvw ic_ua r_load_kohm
