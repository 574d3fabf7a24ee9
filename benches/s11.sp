* ----------------------------------------------------------------------
* s11.sp
* Input reflection of the matched core
* ----------------------------------------------------------------------

.include ip/input_match.spice

* ----------------------------------------------------------------------
* Supply and static controls
* ----------------------------------------------------------------------
Vdd_src   vdd_source 0 {vdd}
Rdd       vdd_source vdd 2

* Awake, precharge released, replica at the mid code
Ven       en_source    0 {vdd}
Ren       en_source    en    1k
Ven_b     en_b_source  0 0
Ren_b     en_b_source  en_b  1k
Vpre      pre_source   0 0
Rpre      pre_source   pre   1k
Vpre_b    pre_b_source 0 {vdd}
Rpre_b    pre_b_source pre_b 1k
Vtrim_lo  trim_lo      0 0
Vtrim_hi  trim_hi      0 {vdd}
Rtrim0    trim_lo      trim0 1k
Rtrim1    trim_lo      trim1 1k
Rtrim2    trim_lo      trim2 1k
Rtrim3    trim_lo      trim3 1k
Rtrim4    trim_lo      trim4 1k
Rtrim5    trim_hi      trim5 1k

* ----------------------------------------------------------------------
* Ports, match, core and amplifier
* ----------------------------------------------------------------------
Vport1    rf_in 0 dc 0 ac 1 portnum 1 z0 50

* ngspice's .sp needs a second port, so it sits on its own 50 ohm
* termination with nothing else attached.
Vport2    spare 0 dc 0 ac 0 portnum 2 z0 50
Rspare    spare 0 50

Xmatch    rf_in rf base_rf vb_rf 0 input_match
Xcore     rf base_rf vb_rf det_out rep_out vref iamp en en_b pre pre_b
+         trim0 trim1 trim2 trim3 trim4 trim5 det_emitter vdd 0 radiometer_core
Vemitter  det_emitter 0 0
Xamp      rep_out det_out vref iamp out en_b vdd 0 difference_amp
Cadc      out 0 2p

.control
sp lin 25 88g 100g
let s11_db     = db(s_1_1)
let s11_max_db = vecmax(s11_db)
print s11_max_db

set wr_singlescale
set wr_vecnames
option numdgt = 9
wrdata s11.txt s11_db
.endc

.end
