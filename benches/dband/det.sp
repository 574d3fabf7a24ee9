* ----------------------------------------------------------------------
* det.sp
* D-band detector responsivity at 140 GHz, -40 dBm available
* ----------------------------------------------------------------------

.param f_rf     = 140g
.param v_rf     = 6.32m
.param p_avail  = 100n
.param t_on     = 100p
.param t_settle = 400p
.param n_cycles = 50
.param t_stop   = {t_on + t_settle + n_cycles / f_rf}

.include benches/common/detector_source.spice
.include benches/common/dband_awake_core.spice

.control
.include benches/common/detector_response.ctl
.endc

.end
