* ----------------------------------------------------------------------
* powerdown_record.ctl
* Supply current of a sequenced channel
* ----------------------------------------------------------------------
save v(vdd) i(vdd_src)
.include benches/common/hbt_saves.ctl
tran 5n 140u
write pd.raw

let i_vdd = i(vdd_src)
set wr_singlescale
set wr_vecnames
option numdgt = 9
wrdata pd.txt i_vdd
