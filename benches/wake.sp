* ----------------------------------------------------------------------
* wake.sp
* Wake time and active power of the sequenced channel
* ----------------------------------------------------------------------
* The replica runs one code below the detector (31), so out settles near
* 150 mV above vref and the detector currents must settle as well as the
* amplifier. An output that settles railed, or on the wrong side of vref,
* scores the whole 10 us window as its wake time. The HBT nodes are written
* to wake.raw, because their names differ between views.

.param t_reset   = 0.3u
.param t_enable  = 1u
.param t_disable = 100u
.param trim_code = 31
.param rf_amp    = 0
.param t_rf      = 0

Vdd_src       vdd_source       0 {vdd}
Vdd_logic_src vdd_logic_source 0 {vdd_logic}

.include benches/common/sequenced_channel.spice

.control
.include benches/common/wake_record.ctl
.endc
