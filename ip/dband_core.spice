* ----------------------------------------------------------------------
* dband_core.spice
* 140 GHz detector, replica, bias generator and switches
* ----------------------------------------------------------------------
* The W-band core's bias generator, switches and bypasses around the
* D-band detector and its replica.

.include ip/dband_detector.spice
.include ip/bias_generator.spice
.include ip/switches.spice

.subckt dband_core rf base_rf vb_rf det_out rep_out vref iamp en en_b pre pre_b
+ trim0 trim1 trim2 trim3 trim4 trim5 det_emitter vdd vss
*.PININFO rf:I base_rf:I vb_rf:O det_out:O rep_out:O vref:O iamp:O en:I en_b:I pre:I pre_b:I trim0:I trim1:I trim2:I trim3:I trim4:I trim5:I det_emitter:B vdd:B vss:B

* ----------------------------------------------------------------------
* Detector and replica
* ----------------------------------------------------------------------
* The detector load is fixed at the mid code (trim5 only). Q1's emitter
* has a port of its own, so its current can be read in every view.
Xdet  rf  base_rf vcas det_out det_emitter vss   vss   vss   vss   vss   vdd   vdd vss dband_detector
Xrep  vss vb_rf   vcas rep_out vss         trim0 trim1 trim2 trim3 trim4 trim5 vdd vss dband_detector

* ----------------------------------------------------------------------
* Bias and switches
* ----------------------------------------------------------------------
Xbias en en_b pre pre_b vb_rf vcas vref iamp vdd vss bias_generator
Xsw   en en_b pre pre_b vb_rf vcas det_out rep_out vdd vss switches

* vb bypass, 4 pF
Xcvb  vb_rf vss cap_cmim w=52u l=52u

* RF ground of the shunt choke, 1 pF, drawn at the vb_rf and vss pins where
* the choke lands
Xcvb_rf vb_rf vss cap_cmim w=26u l=26u

.ends dband_core
