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
save v(enable) v(precharge) v(ready) v(out) v(vref) v(vdd) v(vdd_logic) i(vdd_src) i(vdd_logic_src)
.include benches/common/hbt_saves.ctl
tran 2n 11.5u
write wake.raw

let enable         = v(enable)
let precharge      = v(precharge)
let ready          = v(ready)
let out            = v(out)
let vref           = v(vref)
let vdd_rail       = v(vdd)
let i_vdd          = i(vdd_src)
let vdd_logic_rail = v(vdd_logic)
let i_vdd_logic    = i(vdd_logic_src)
set wr_singlescale
set wr_vecnames
option numdgt = 9
wrdata wake.txt enable precharge ready out vref vdd_rail i_vdd vdd_logic_rail i_vdd_logic
.endc
