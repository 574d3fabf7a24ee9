* ----------------------------------------------------------------------
* amplifier_response.ctl
* Loop gain, gain, range and common mode of the amplifier
* ----------------------------------------------------------------------
* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------
* A mismatch sample can leave det_out 0.3 V from rep_out at the mid code,
* which rails the output. Isig takes the place of the replica trim: its DC
* value is set from two core-only operating points so that det_out meets
* rep_out, and the amplifier is then measured where a trimmed part sits.
op
let v_diff  = v(rep_out) - v(det_out)
set v_diff0 = $&v_diff
alter Isig dc = 1u

op
let v_diff  = v(rep_out) - v(det_out)
let i_null  = 1u * $v_diff0 / ($v_diff0 - v_diff)
set i_null  = $&i_null
alter Isig dc = $i_null

op
let r_unit  = @n.xamp.xrf1.nr1[r_dc]
let r_sense = @n.xamp.xbuffer_sense.nr1[r_dc]
let i_bias  = @n.xamp.xbias0.nsg13_hv_nmos[ids] + @n.xamp.xbias1.nsg13_hv_nmos[ids]
let i_amp   = i_bias - i(Vdd_amp_src)
let v_det   = v(det_out)
let v_rep   = v(rep_out)
let v_ref   = v(vref)
let v_out   = v(out)
let v_rail  = v(vdd_amp)
let i_q1    = abs(i(Vemitter))
set r_unit  = $&r_unit
set r_sense = $&r_sense
set i_bias  = $&i_bias
set i_amp   = $&i_amp
set v_det   = $&v_det
set v_rep   = $&v_rep
set v_ref   = $&v_ref
set v_out   = $&v_out
set v_rail  = $&v_rail
set i_q1    = $&i_q1

* ----------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------
set voltage_injection_a = Ia
set voltage_injection_b = Ib
set current_injection   = Ic
set drive_node          = out
set feedback_node       = xamp.fb1
set series_resistance   = $r_unit
.include benches/common/middlebrook.ctl
meas ac f_cross  when t_mag=1 fall=1
meas ac ph_cross find t_deg at=f_cross
meas ac t_dc_db  find t_db at=10
meas ac t_100k   find t_mag at=100k

* GBW from the loop gain at 100 kHz and DC gain from it at 10 Hz, each
* times the noise gain of ten
let pm_deg      = 180 + ph_cross
let gbw_mhz     = 100k * t_100k * 10 / 1e6
let dc_gain_db  = t_dc_db + 20
let f_cross_mhz = f_cross / 1e6
set pm_deg      = $&pm_deg
set gbw_mhz     = $&gbw_mhz
set dc_gain_db  = $&dc_gain_db
set f_cross_mhz = $&f_cross_mhz

* ----------------------------------------------------------------------
* Loop gain of the vref buffer
* ----------------------------------------------------------------------
set voltage_injection_a = Ia_buf
set voltage_injection_b = Ib_buf
set current_injection   = Ic_buf
set drive_node          = xamp.buffer_output
set feedback_node       = xamp.buffer_sense
set series_resistance   = $r_sense
.include benches/common/middlebrook.ctl
meas ac f_cross_buf  when t_mag=1 fall=1
meas ac ph_cross_buf find t_deg at=f_cross_buf
let pm_buf_deg = 180 + ph_cross_buf
set pm_buf_deg = $&pm_buf_deg

* ----------------------------------------------------------------------
* Closed-loop gain at 1 kHz
* ----------------------------------------------------------------------
alter Isig acmag=1u
ac lin 1 1k 1k
let g_cl    = mag(v(out) / (v(rep_out) - v(det_out)))
let gain_cl = g_cl
set gain_cl = $&gain_cl
let z_t     = mag(v(out)) / 1u
set z_t     = $&z_t
alter Isig acmag=0

* ----------------------------------------------------------------------
* Output range
* ----------------------------------------------------------------------
* Isig is stepped from the trimmed point until the output rails. The range
* is the largest out - vref at which the slope gain is still within 1 dB of
* its small-signal value.
* The sweep runs to 1.5 times the current that would take out to vdd at
* the small-signal transimpedance, so a low gain still reaches the rail.
* The slope is taken in magnitude with a floor, because out lies flat on
* the rail at the end of the sweep, where a zero slope stopped the deck.
let i_stop = $i_null + 1.5 * ($v_rail - $v_out) / $z_t
set i_stop = $&i_stop
dc Isig $i_null $i_stop 5n
let v_in     = v(rep_out) - v(det_out)
let g_slope  = deriv(v(out)) / deriv(v_in)
let g_dev_db = abs(db(abs(g_slope / $gain_cl) + 1e-9))
let swing    = v(out) - v(vref)
meas dc i_linear_edge when g_dev_db=1 rise=1
meas dc out_linear    find swing at=i_linear_edge
set out_linear = $&out_linear

* ----------------------------------------------------------------------
* Gain at both ends of the input common mode
* ----------------------------------------------------------------------
* Three sigma of Q1's area moves its current, and so det_out and the
* trimmed rep_out, by 30% of the load drop. Both outputs are pulled by
* the same current, which leaves the difference at the trimmed point.
alter Isig dc = $i_null
let i_cm = 3 * q1_area_sigma * $i_q1
set i_cm = $&i_cm

alter Icm_det dc = $i_cm
alter Icm_rep dc = $i_cm
op
let det_low_value = v(det_out)
set det_low_value = $&det_low_value
alter Isig acmag=1u
ac lin 1 1k 1k
let g_low = mag(v(out) / (v(rep_out) - v(det_out)))
set gain_low = $&g_low
alter Isig acmag=0

alter Icm_det dc = -$i_cm
alter Icm_rep dc = -$i_cm
op
let det_high_value = v(det_out)
set det_high_value = $&det_high_value
alter Isig acmag=1u
ac lin 1 1k 1k
let g_high = mag(v(out) / (v(rep_out) - v(det_out)))
set gain_high = $&g_high
alter Isig acmag=0
alter Icm_det dc = 0
alter Icm_rep dc = 0

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
let pm_deg       = $pm_deg
let gbw_mhz      = $gbw_mhz
let gain_cl      = $gain_cl
let dc_gain_db   = $dc_gain_db
let f_cross_mhz  = $f_cross_mhz
let r_unit_kohm  = $r_unit / 1e3
let i_null_ua    = $i_null * 1e6
let pm_buf_deg   = $pm_buf_deg
let i_amp_ua     = $i_amp * 1e6
let out_v        = $v_out
let vref_v       = $v_ref
let det_v        = $v_det
let out_linear_v = $out_linear
let gain_low_cm  = $gain_low
let gain_high_cm = $gain_high
let det_low_v    = $det_low_value
let det_high_v   = $det_high_value
print pm_deg gbw_mhz gain_cl dc_gain_db f_cross_mhz pm_buf_deg i_amp_ua out_v vref_v det_v r_unit_kohm i_null_ua out_linear_v
print gain_low_cm gain_high_cm det_low_v det_high_v
