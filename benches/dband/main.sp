* ----------------------------------------------------------------------
* main.sp
* Sequenced D-band channel responsivity from a 140 GHz burst
* ----------------------------------------------------------------------
* Made as the W-band main is made: a 25 ns burst of whole cycles long after
* ready, read by tools/burst_area.py as the area of out's excursion over the
* burst's energy, with the same integration settings. The run is a make
* target (dband-main), not a sign-off row.

.options method=trap xtrtol=15

.param t_reset   = 0.3u
.param t_enable  = 1u
.param t_disable = 100u
.param trim_code = 32
.param rf_amp    = 6.32m
.param t_rf      = 12u
.param rf_cycles = 3500
.param t_stop    = 20u

Vdd_src       vdd_source       0 {vdd}
Vdd_logic_src vdd_logic_source 0 {vdd_logic}

.include benches/common/dband_sequenced_channel.spice

* The post command's burst start and length must follow t_rf and rf_cycles.
* It checks them against the RF source in the table.
.param t_rf_stop = {t_rf + rf_cycles / f_rf}

* Step cut at the burst
* The baseband run grows the step to 2 ns, which carried a burst over its
* first cycles with no rectified current. The pilot's two breakpoints 1 ps
* apart make ngspice cut the step to 0.1 ps exactly at the burst start.
Vpilot pilot 0 pwl(0 0 {t_rf} 0 {t_rf + 1p} 1)

.csparam t_stop = {t_stop}

.control
.include benches/common/burst_record.ctl
.endc
