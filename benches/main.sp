* ----------------------------------------------------------------------
* main.sp
* Sequenced channel responsivity from a 94 GHz burst
* ----------------------------------------------------------------------
* Each nanosecond of RF costs about 11 s of CPU time on the extracted core,
* so the channel is not held under RF until out settles. A burst of whole
* cycles is given long after ready, and tools/burst_area.py divides the area
* of out's excursion by the burst's energy. The baseband is linear at
* -40 dBm, so that ratio is the settled responsivity.
*
* With XSPICE models present ngspice sets trtol to xtrtol (1 unless given),
* which here doubled the steps. Trapezoidal integration with xtrtol=15 lets
* the truncation-error control take about 14 steps a cycle inside the burst
* only, and reads the detector current 2% low on the direct channel against
* a 0.125 ps fixed step. Gear at that step count reads 11% low.

.options method=trap xtrtol=15

.param t_reset   = 0.3u
.param t_enable  = 1u
.param t_disable = 100u
.param trim_code = 32
.param rf_amp    = 6.32m
.param t_rf      = 12u
.param rf_cycles = 2350
.param t_stop    = 20u

Vdd_src       vdd_source       0 {vdd}
Vdd_logic_src vdd_logic_source 0 {vdd_logic}

.include benches/common/sequenced_channel.spice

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
