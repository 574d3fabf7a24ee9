* ----------------------------------------------------------------------
* core.sp
* Q1 emitter current of the D-band core behind its match
* ----------------------------------------------------------------------
* The current is read at the det_emitter port, so the same deck runs on
* the schematic and on the extracted core.

.include ip/dband_match.spice
.include ip/dband_wiring.spice

* ----------------------------------------------------------------------
* Supply and static controls
* ----------------------------------------------------------------------
Vdd_src   vdd_source 0 {vdd}
Rdd       vdd_source vdd 2

* Awake, precharge released, replica at the mid code
Ven       en       0 {vdd}
Ven_b     en_b     0 0
Vpre      pre      0 0
Vpre_b    pre_b    0 {vdd}
Vtrim_lo  trim_lo  0 0
Vtrim_hi  trim5    0 {vdd}
Rtrim0    trim_lo  trim0 1k
Rtrim1    trim_lo  trim1 1k
Rtrim2    trim_lo  trim2 1k
Rtrim3    trim_lo  trim3 1k
Rtrim4    trim_lo  trim4 1k

* ----------------------------------------------------------------------
* Match, RF paths and core
* ----------------------------------------------------------------------
Rrf       rf_in 0 50
Xmatch    rf_in match_rf match_base match_vb 0 dband_match
Xwire     match_rf match_base match_vb emitter rf base_rf vb_rf det_emitter dband_wiring
Xcore     rf base_rf vb_rf det_out rep_out vref iamp en en_b pre pre_b
+         trim0 trim1 trim2 trim3 trim4 trim5 det_emitter vdd 0 dband_core
Vemitter  emitter 0 0

.control
op
let q1_current_ua = i(Vemitter) * 1e6
print q1_current_ua
.endc

.end
