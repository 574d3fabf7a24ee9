* ----------------------------------------------------------------------
* channel_response.ctl
* Trim search, current change and transimpedance
* ----------------------------------------------------------------------

* The RF timing is held in variables, because each op of the trim search
* opens a plot of its own.
let rf_start_value = 100p
let rf_stop_value  = 100p + 400p + $&rf_cycles / $&f_rf
let average_value  = rf_stop_value - $&rf_cycles / $&f_rf
let step_value     = 0.25p * 94g / $&f_rf
set rf_start     = $&rf_start_value
set rf_stop      = $&rf_stop_value
set average_from = $&average_value
set rf_step      = $&step_value

save v(out) v(vref) v(det_out) v(rep_out) v(vdd_logic_source) i(vemitter)

* ----------------------------------------------------------------------
* Offset before any trim
* ----------------------------------------------------------------------
* Taken ahead of the gain, because an untrimmed part can rail out.
op
let offset_mv = 10 * (v(rep_out) - v(det_out)) * 1e3
let logic_value = v(vdd_logic_source)
set logic_level = $&logic_value
print offset_mv

* ----------------------------------------------------------------------
* Trim search with RF off
* ----------------------------------------------------------------------
set balance_plus  = out
set balance_minus = vref
.include benches/common/trim_search.ctl

* ----------------------------------------------------------------------
* Current change under RF
* ----------------------------------------------------------------------
* About 40 points a cycle (0.25 ps at 94 GHz). Q1's current is read at the
* det_emitter port.
tran $rf_step $rf_stop 0 $rf_step
let ic_q1 = i(vemitter)
meas tran ic_off avg ic_q1 from=10p to=$rf_start
meas tran ic_on avg ic_q1 from=$average_from to=$rf_stop
let delta_ic = ic_on - ic_off
set delta_ic = $&delta_ic

* ----------------------------------------------------------------------
* Transimpedance at 1 kHz
* ----------------------------------------------------------------------
* The responsivity in V/W is left in the variable response, which the
* including deck reads.
ac lin 1 1k 1k
let response_value = $delta_ic * real(v(out)) / 100n
set response       = $&response_value
let zt_value       = real(v(out))
set zt             = $&zt_value
let gain_value     = mag(v(out) / (v(rep_out) - v(det_out)))
set amp_gain       = $&gain_value
let zt_kohm        = zt_value / 1e3
let resp_mvw       = response_value / 1e6
let delta_ic_na    = $delta_ic * 1e9
print delta_ic_na zt_kohm resp_mvw

* ----------------------------------------------------------------------
* Large signal, 2 dB above the row's input
* ----------------------------------------------------------------------
* The rectified current is a DC change, so a DC probe of 10^0.2 times the
* current change stands in for -38 dBm. The output change is compared with
* the small-signal transimpedance at the same operating point.
op
let out_rest = v(out)
set out_rest = $&out_rest
let probe_value = $delta_ic * 10^0.2
set probe_large = $&probe_value
alter iprobe dc = $probe_large
op
let out_large_value = v(out)
let out_large_mv = (out_large_value - v(vref)) * 1e3
let large_signal_db = 20 * log10((out_large_value - $out_rest) / ($probe_large * $zt))
print out_large_mv large_signal_db
alter iprobe dc = 0
