* ----------------------------------------------------------------------
* channel_sources.spice
* Supplies, logic levels and trim code of a direct channel
* ----------------------------------------------------------------------
* The deck sets trim_code.

* 1 TOhm from every node to ground. A mismatch sample's trim search found
* the feedback divider's rhigh nodes singular at one code and lost its
* operating point without it.
.options rshunt=1e12

* ----------------------------------------------------------------------
* Supplies and logic levels
* ----------------------------------------------------------------------
Vdd_src       vdd_source       0 {vdd}
Vdd_logic_src vdd_logic_source 0 {vdd_logic}
Rvdd          vdd_source       vdd       2
Rvdd_logic    vdd_logic_source vdd_logic 2

Vbias_en   bias_en_source   0 {vdd_logic}
Vprecharge precharge_source 0 0
Rbias_en   bias_en_source   bias_en   1k
Rprecharge precharge_source precharge 1k

Vcode0  code0 0 {vdd_logic * (floor(trim_code / 1)  - 2 * floor(trim_code / 2))}
Vcode1  code1 0 {vdd_logic * (floor(trim_code / 2)  - 2 * floor(trim_code / 4))}
Vcode2  code2 0 {vdd_logic * (floor(trim_code / 4)  - 2 * floor(trim_code / 8))}
Vcode3  code3 0 {vdd_logic * (floor(trim_code / 8)  - 2 * floor(trim_code / 16))}
Vcode4  code4 0 {vdd_logic * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
Vcode5  code5 0 {vdd_logic * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
Rcode0  code0 trim0 1k
Rcode1  code1 trim1 1k
Rcode2  code2 trim2 1k
Rcode3  code3 trim3 1k
Rcode4  code4 trim4 1k
Rcode5  code5 trim5 1k
