* ----------------------------------------------------------------------
* main.sp
* Sequenced channel responsivity at a 94 GHz step
* ----------------------------------------------------------------------
* The RF step lasts 0.15 us, because each nanosecond of RF costs about 11 s
* of CPU time on the extracted core with the folded amplifier, and 0.18 us
* took 34.5 minutes in a whole sign-off run. out reaches only part of
* its settled change in that time, so the figure is a lower bound. With
* XSPICE models present ngspice sets trtol to xtrtol (1 unless given), which
* here doubled the steps. Trapezoidal integration with xtrtol=15 lets the
* truncation-error control take about 14 steps a cycle inside the RF window
* only, and reads the detector current 2% low on the direct channel against
* a 0.125 ps fixed step. Gear at that step count reads 11% low.

.options method=trap xtrtol=15

.param t_reset   = 0.3u
.param t_enable  = 1u
.param t_disable = 100u
.param trim_code = 32
.param rf_amp    = 6.32m
.param t_rf      = 6u

Vdd_src       vdd_source       0 {vdd}
Vdd_logic_src vdd_logic_source 0 {vdd_logic}

.include benches/common/sequenced_channel.spice

.control
save v(out) v(vref) v(ready)
tran 2n 6.15u
meas tran ready_at   when v(ready) = 0.5 rise=1
meas tran out_before find v(out) at=5.99u
meas tran out_after  find v(out) at=6.15u
let resp_mvw = (out_after - out_before) / 100n / 1e6
let out_rest_mv = (out_before - v(vref)[length(time) - 1]) * 1e3
print resp_mvw out_rest_mv ready_at
.endc
