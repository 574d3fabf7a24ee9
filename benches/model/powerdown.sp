* ----------------------------------------------------------------------
* powerdown.sp
* Power-down current of vdd after one wake
* ----------------------------------------------------------------------

.param t_reset   = 8u
.param t_enable  = 10u
.param t_disable = 18u
.param trim_code = 32
.param rf_amp    = 0
.param t_rf      = 0

Vdd_src       vdd_source       0 pwl(0 0 5u {vdd})
Vdd_logic_src vdd_logic_source 0 pwl(0 0 5u 0 6u {vdd_logic})

.include benches/common/sequenced_channel.spice

.control
save v(vdd) i(vdd_src)
tran 5n 44u

let i_vdd = i(vdd_src)
set wr_singlescale
set wr_vecnames
option numdgt = 9
wrdata pd.txt i_vdd
.endc

.end
