* ----------------------------------------------------------------------
* supply.sp
* Supply rejection of the trimmed channel
* ----------------------------------------------------------------------
* 1 V ac on the 3.3 V source, read on out - vref at the pins. The trim
* search and the ac run need no RF, so the deck runs in seconds.

.param trim_code = 32
.param rf_amp    = 0
.param t_rf      = 100p

.include benches/common/direct_channel.spice

.control
save v(out) v(vref) v(vdd_logic_source)

* ----------------------------------------------------------------------
* Trim search with RF off
* ----------------------------------------------------------------------
op
let logic_value = v(vdd_logic_source)
set logic_level = $&logic_value
set balance_plus  = out
set balance_minus = vref
.include benches/common/trim_search.ctl

* ----------------------------------------------------------------------
* Rail ripple only
* ----------------------------------------------------------------------
alter iprobe acmag = 0
alter vdd_src acmag = 1
ac dec 20 100 10meg
let psr      = v(out) - v(vref)
let psr_db   = db(psr)
meas ac psr_1khz_db   find psr_db at=1k
meas ac psr_10khz_db  find psr_db at=10k
meas ac psr_100khz_db find psr_db at=100k
meas ac psr_1mhz_db   find psr_db at=1meg
meas ac psr_worst_db  max  psr_db from=1k to=1meg
print psr_1khz_db psr_1mhz_db psr_10khz_db psr_100khz_db psr_worst_db
.endc

.end
