noise: output noise density of the trimmed channel
* ----------------------------------------------------------------------
* noise.sp
* Output noise spectrum of the trimmed channel
* ----------------------------------------------------------------------
* KLU gives wrong .noise results in this ngspice, so the sparse solver is
* used. The save list is cleared before .noise, which runs nothing while
* it is set.

.options sparse

.param trim_code = 32
.param rf_amp    = 0
.param t_rf      = 0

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
* Output noise, 50 ohm source
* ----------------------------------------------------------------------
alter iprobe ac = 0
alter vrf ac = 1
delete all
noise v(out) vrf dec 10 100 10k

* The spectrum is the plot before the one that is left current.
setplot previous
set wr_singlescale
set wr_vecnames
option numdgt = 9
wrdata noise.txt onoise_spectrum
.endc

.end
