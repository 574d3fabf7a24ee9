* ----------------------------------------------------------------------
* wake_record.ctl
* Wake waveforms of a sequenced channel
* ----------------------------------------------------------------------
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
