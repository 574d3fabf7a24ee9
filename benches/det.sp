* ----------------------------------------------------------------------
* det.sp
* Detector responsivity at 94 GHz, -40 dBm available
* ----------------------------------------------------------------------

.param f_rf     = 94g
.param v_rf     = 6.32m
.param p_avail  = 100n
.param t_on     = 100p
.param t_settle = 400p
.param n_cycles = 300
.param t_stop   = {t_on + t_settle + n_cycles / f_rf}

* Copies for the control section
.csparam f_rf     = {f_rf}
.csparam p_avail  = {p_avail}
.csparam t_on     = {t_on}
.csparam n_cycles = {n_cycles}
.csparam t_stop   = {t_stop}

* ----------------------------------------------------------------------
* RF source and awake core
* ----------------------------------------------------------------------
* 6.32 mV open-circuit amplitude from 50 ohm is 100 nW available.
Vrf       rf_source 0 dc 0 sin(0 {v_rf} {f_rf} {t_on})
Rrf       rf_source rf_in 50

.include benches/common/awake_core.spice

.control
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
* 94 GHz transient, about 80 points a cycle
* ----------------------------------------------------------------------
tran 0.125p $&t_stop 0 0.125p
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
.endc

.end
