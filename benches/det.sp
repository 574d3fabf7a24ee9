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

.include benches/common/detector_source.spice
.include benches/common/awake_core.spice

.control
.include benches/common/detector_response.ctl
.endc

.end
