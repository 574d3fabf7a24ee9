* ----------------------------------------------------------------------
* detector_source.spice
* RF source of the detector benches
* ----------------------------------------------------------------------
* The deck sets f_rf, v_rf, p_avail, t_on, n_cycles and t_stop.

* Copies for the control section
.csparam f_rf     = {f_rf}
.csparam p_avail  = {p_avail}
.csparam t_on     = {t_on}
.csparam n_cycles = {n_cycles}
.csparam t_stop   = {t_stop}

* 6.32 mV open-circuit amplitude from 50 ohm is 100 nW available.
Vrf       rf_source 0 dc 0 sin(0 {v_rf} {f_rf} {t_on})
Rrf       rf_source rf_in 50
