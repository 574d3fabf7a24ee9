* ----------------------------------------------------------------------
* burst_record.ctl
* Output waveforms of a sequenced channel around a burst
* ----------------------------------------------------------------------
save v(out) v(vref) v(ready) v(rf_source) i(vemitter)
tran 2n $&t_stop

let out       = v(out)
let vref      = v(vref)
let ready     = v(ready)
let rf        = v(rf_source)
let i_emitter = i(vemitter)
set wr_singlescale
set wr_vecnames
option numdgt = 9
wrdata main.txt out vref ready rf i_emitter
