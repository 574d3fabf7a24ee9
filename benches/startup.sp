* ----------------------------------------------------------------------
* startup.sp
* Bias start-up time and power-down current
* ----------------------------------------------------------------------

.include ip/input_match.spice
.include ip/core_wiring.spice

.param t_enable  = 20u
.param t_release = {t_enable + 2u}
.param t_stop    = {t_enable + 15u}
.csparam t_enable  = {t_enable}
.csparam t_release = {t_release}
.csparam t_stop    = {t_stop}

* ----------------------------------------------------------------------
* Supplies and logic
* ----------------------------------------------------------------------
* The core has a rail of its own, so idd_pd_na holds the core alone.
Vdd_src       vdd_source       0 pwl(0 0 1u {vdd})
Vdd_load_src  vdd_load_source  0 pwl(0 0 1u {vdd})
Vdd_logic_src vdd_logic_source 0 pwl(0 0 1u {vdd_logic})
Rvdd          vdd_source       vdd       2
Rvdd_load     vdd_load_source  vdd_load  2
Rvdd_logic    vdd_logic_source vdd_logic 2

* Precharge goes in inverted, as in the channel, so it stays asserted
* while bias_en is low.
Vbias_en      bias_en_source     0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd_logic})
Vprecharge_b  precharge_b_source 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd_logic})
Rbias_en      bias_en_source     bias_en     1k
Rprecharge_b  precharge_b_source precharge_b 1k

Xls_en  bias_en     0 en    en_b vdd_logic vdd_load 0 level_shifter
Xls_pre precharge_b 0 pre_b pre  vdd_logic vdd_load 0 level_shifter

* Mid trim code
Vtrim_high trim_high 0 pwl(0 0 1u {vdd})
Rtrim0 0         trim0 1k
Rtrim1 0         trim1 1k
Rtrim2 0         trim2 1k
Rtrim3 0         trim3 1k
Rtrim4 0         trim4 1k
Rtrim5 trim_high trim5 1k

* ----------------------------------------------------------------------
* Core with its match, RF paths and amplifier load
* ----------------------------------------------------------------------
Rrf    rf_in 0 50
Xmatch rf_in match_rf match_base match_vb 0 input_match
Xwire  match_rf match_base match_vb emitter rf base_rf vb_rf det_emitter core_wiring
Xcore  rf base_rf vb_rf det_out rep_out vref iamp en en_b pre pre_b
+      trim0 trim1 trim2 trim3 trim4 trim5 det_emitter vdd 0 radiometer_core
Vemitter  emitter 0 0
Xamp   rep_out det_out vref iamp out en_b vdd_load 0 difference_amp
Cadc   out 0 2p

.control
save v(vb_rf) v(vref) i(vdd_src) i(vemitter)
.include benches/common/hbt_saves_core.ctl
tran 5n $&t_stop 0 10n uic
write startup.raw

* ----------------------------------------------------------------------
* Settled values
* ----------------------------------------------------------------------
* Q1's current is read at the core's det_emitter port.
let ic_q1     = i(vemitter)
let ic_q1_ua  = ic_q1 * 1e6
let i_rail_ua = -i(vdd_src) * 1e6
let i_rail_na = -i(vdd_src) * 1e9
let t_end     = $&t_stop
let t_last    = t_end - 0.5e-6
meas tran i_core_ua    avg ic_q1_ua    from=$&t_last to=$&t_end
meas tran vb_v         avg v(vb_rf)      from=$&t_last to=$&t_end
meas tran vref_v       avg v(vref)       from=$&t_last to=$&t_end
meas tran idd_awake_ua avg i_rail_ua   from=$&t_last to=$&t_end

* vb 1 us after precharge is released
let t_check = $&t_release + 1e-6
meas tran vb_release_v find v(vb_rf) at=$&t_check

* Power-down current, long after the ramp
let t_en     = $&t_enable
let t_pd_on  = t_en - 5e-6
let t_pd_off = t_en - 0.1e-6
meas tran idd_pd_na avg i_rail_na from=$&t_pd_on to=$&t_pd_off

* ----------------------------------------------------------------------
* Start-up time
* ----------------------------------------------------------------------
* Last sample outside the 1% band, counted from the enable edge
let outside    = abs(ic_q1_ua - i_core_ua) gt 0.01 * i_core_ua
let t_start_us = (vecmax(outside * time) - t_en) * 1e6

let vb_err_mv = abs(vb_release_v - vb_v) * 1e3
print t_start_us vb_err_mv
.endc

.end
