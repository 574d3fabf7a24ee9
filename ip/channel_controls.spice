* ----------------------------------------------------------------------
* channel_controls.spice
* Level shifters and logic sense of a channel's controls
* ----------------------------------------------------------------------

.include ip/level_shifter.spice
.include ip/logic_sense.spice

.subckt channel_controls bias_en precharge trim0 trim1 trim2 trim3 trim4 trim5
+ en en_b pre pre_b trim_hv0 trim_hv1 trim_hv2 trim_hv3 trim_hv4 trim_hv5 vdd vdd_logic vss
*.PININFO bias_en:I precharge:I trim0:I trim1:I trim2:I trim3:I trim4:I trim5:I en:O en_b:O pre:O pre_b:O trim_hv0:O trim_hv1:O trim_hv2:O trim_hv3:O trim_hv4:O trim_hv5:O vdd:B vdd_logic:B vss:B

* ----------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------
Xls_en  bias_en      logic_lost en       en_b     vdd_logic vdd vss level_shifter

* Precharge is inverted on the logic side, so the shifter's default (out low)
* leaves precharge asserted while vdd_logic is absent.
Xinv_pre precharge_b precharge vdd_logic vss sg13g2_inv_1
Xls_pre precharge_b  logic_lost pre_b    pre      vdd_logic vdd vss level_shifter

Xls_t0  trim0        logic_lost trim_hv0 trim_b0  vdd_logic vdd vss level_shifter
Xls_t1  trim1        logic_lost trim_hv1 trim_b1  vdd_logic vdd vss level_shifter
Xls_t2  trim2        logic_lost trim_hv2 trim_b2  vdd_logic vdd vss level_shifter
Xls_t3  trim3        logic_lost trim_hv3 trim_b3  vdd_logic vdd vss level_shifter
Xls_t4  trim4        logic_lost trim_hv4 trim_b4  vdd_logic vdd vss level_shifter
Xls_t5  trim5        logic_lost trim_hv5 trim_b5  vdd_logic vdd vss level_shifter

* A latch keeps its awake state when both of its pull-downs lose their drive,
* so the sense resets all eight to power-down if vdd_logic is lost while awake.
Xsense  vdd_logic    en_b       logic_lost vdd vss logic_sense

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
Cw_en     en         vss 20f
Cw_en_b   en_b       vss 20f
Cw_pre    pre        vss 20f
Cw_pre_b  pre_b      vss 20f
Cw_lost   logic_lost vss 20f
Cw_trim0  trim_hv0   vss 10f
Cw_trim1  trim_hv1   vss 10f
Cw_trim2  trim_hv2   vss 10f
Cw_trim3  trim_hv3   vss 10f
Cw_trim4  trim_hv4   vss 10f
Cw_trim5  trim_hv5   vss 10f

.ends channel_controls
