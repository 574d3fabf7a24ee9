* ----------------------------------------------------------------------
* dband_awake_core.spice
* Awake D-band core behind its match, with the amplifier
* ----------------------------------------------------------------------
* The deck drives rf_in.

.include ip/dband_match.spice
.include ip/dband_wiring.spice

.include benches/common/awake_controls.spice

* ----------------------------------------------------------------------
* Match, RF paths, core, amplifier and ADC load
* ----------------------------------------------------------------------
Xmatch    rf_in match_rf match_base match_vb 0 dband_match
Xwire     match_rf match_base match_vb emitter rf base_rf vb_rf det_emitter dband_wiring
Xcore     rf base_rf vb_rf det_out rep_out vref iamp en en_b pre pre_b
+         trim0 trim1 trim2 trim3 trim4 trim5 det_emitter vdd 0 dband_core
Vemitter  emitter 0 0
Xamp      rep_out det_out vref iamp out en_b vdd_amp 0 difference_amp
Cadc      out 0 2p
