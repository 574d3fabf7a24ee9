* ----------------------------------------------------------------------
* switches.spice
* Power-down clamps and precharge short
* ----------------------------------------------------------------------

.subckt switches en en_b pre pre_b vb vcas det_out rep_out vdd vss
*.PININFO en:I en_b:I pre:I pre_b:I vb:B vcas:B det_out:B rep_out:B vdd:B vss:B

* ----------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------
xmvb  vb      en_b  vss     vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvc  vcas    en_b  vss     vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------
* Precharge short
* ----------------------------------------------------------------------
* Equal nMOS and PMOS halves, so the charge they release at the end of
* precharge lands on det_out and rep_out alike.
xmpn  det_out pre   rep_out vss  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpp  det_out pre_b rep_out vdd  sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends switches
