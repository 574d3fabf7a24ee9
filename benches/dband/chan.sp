* ----------------------------------------------------------------------
* chan.sp
* D-band trim search, detector current change and transimpedance
* ----------------------------------------------------------------------
* Responsivity is the change of Q1's mean current at 140 GHz, from a
* transient, times the transimpedance from det_out to out at 1 kHz.

.param trim_code = 32
.param rf_amp    = 6.32m
.param t_rf      = 100p
.param rf_cycles = 50

.csparam rf_cycles = {rf_cycles}

.include benches/common/dband_direct_channel.spice

.control
.include benches/common/channel_response.ctl
.endc
