* ----------------------------------------------------------------------
* awake_core.spice
* Awake core behind its match, with the amplifier
* ----------------------------------------------------------------------
* The deck drives rf_in. The amplifier has a rail of its own (vdd_amp), so
* its supply current can be read apart from the core's.

.include ip/input_match.spice
.include ip/core_wiring.spice

* 1 TOhm from every node to ground. The first iteration of the operating
* point finds the rhigh nodes of the trim strings and the divider singular,
* and at ss 3.6 V -20 C the operating point of s11 then failed.
.options rshunt=1e12

* ----------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------
Vdd_src       vdd_source       0        {vdd}
Rdd           vdd_source       vdd      2
Vdd_amp_src   vdd_amp_source   0        {vdd}
Rdd_amp       vdd_amp_source   vdd_amp  2

* Awake, precharge released, replica at the mid code
Ven           en_source        0        {vdd}
Ren           en_source        en       1k
Ven_b         en_b_source      0        0
Ren_b         en_b_source      en_b     1k
Vpre          pre_source       0        0
Rpre          pre_source       pre      1k
Vpre_b        pre_b_source     0        {vdd}
Rpre_b        pre_b_source     pre_b    1k
Vtrim_lo      trim_lo          0        0
Vtrim_hi      trim_hi          0        {vdd}
Rtrim0        trim_lo          trim0    1k
Rtrim1        trim_lo          trim1    1k
Rtrim2        trim_lo          trim2    1k
Rtrim3        trim_lo          trim3    1k
Rtrim4        trim_lo          trim4    1k
Rtrim5        trim_hi          trim5    1k

* ----------------------------------------------------------------------
* Match, RF paths, core, amplifier and ADC load
* ----------------------------------------------------------------------
Xmatch    rf_in match_rf match_base match_vb 0 input_match
Xwire     match_rf match_base match_vb emitter rf base_rf vb_rf det_emitter core_wiring
Xcore     rf base_rf vb_rf det_out rep_out vref iamp en en_b pre pre_b
+         trim0 trim1 trim2 trim3 trim4 trim5 det_emitter vdd 0 radiometer_core
Vemitter  emitter 0 0
Xamp      rep_out det_out vref iamp out en_b vdd_amp 0 difference_amp
Cadc      out 0 2p
