* ----------------------------------------------------------------------
* awake_controls.spice
* Supplies and static controls of an awake core
* ----------------------------------------------------------------------
* The amplifier has a rail of its own (vdd_amp), so its supply current
* can be read apart from the core's.

* 1 TOhm from every node to ground. The first iteration of the operating
* point finds the rhigh nodes of the trim strings and the divider singular,
* and at ss 3.6 V -20 C the operating point of s11 then failed.
.options rshunt=1e12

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
