* ----------------------------------------------------------------------
* radiometer_channel.spice
* Top level of one radiometer channel
* ----------------------------------------------------------------------

.include ip/input_match.spice
.include ip/core_wiring.spice
.include ip/radiometer_core.spice
.include ip/difference_amp.spice
.include ip/channel_controls.spice

.subckt radiometer_channel rf_in bias_en precharge trim0 trim1 trim2 trim3 trim4 trim5
+ out vref det_out rep_out det_emitter vdd vdd_logic vss
*.PININFO rf_in:I bias_en:I precharge:I trim0:I trim1:I trim2:I trim3:I trim4:I trim5:I out:O vref:O det_out:O rep_out:O det_emitter:B vdd:B vdd_logic:B vss:B

* ----------------------------------------------------------------------
* Match, RF paths of the drawn core, core and amplifier
* ----------------------------------------------------------------------
Xmatch rf_in match_rf match_base match_vb vss input_match
Xwire  match_rf match_base match_vb det_emitter rf base_rf vb_rf core_emitter core_wiring
Xcore  rf base_rf vb_rf det_out rep_out vref iamp en en_b pre pre_b
+      trim_hv0 trim_hv1 trim_hv2 trim_hv3 trim_hv4 trim_hv5 core_emitter vdd vss radiometer_core

* RF raises Q1's mean current and lowers det_out, so the replica takes the
* non-inverting input and the output rises with power.
Xamp   rep_out det_out vref iamp out en_b vdd vss difference_amp
Cw_out out vss 10f

* ----------------------------------------------------------------------
* Level shifters and logic sense
* ----------------------------------------------------------------------
Xctl   bias_en precharge trim0 trim1 trim2 trim3 trim4 trim5 en en_b pre pre_b
+      trim_hv0 trim_hv1 trim_hv2 trim_hv3 trim_hv4 trim_hv5 vdd vdd_logic vss channel_controls

.ends radiometer_channel
