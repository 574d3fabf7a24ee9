* ----------------------------------------------------------------------
* level_shifter.spice
* 1.2 V logic to 3.3 V latch with a low default
* ----------------------------------------------------------------------

.subckt level_shifter in reset out out_b vdd_logic vdd vss
*.PININFO in:I reset:I out:O out_b:O vdd_logic:B vdd:B vss:B

* ----------------------------------------------------------------------
* Input inverter
* ----------------------------------------------------------------------
Xinv_p  in_b  in   vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xinv_n  in_b  in   vss       vss       sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------
* Wide pull-downs, because their gates see only the logic level.
Xpull_b latch_b in   vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
Xpull   latch   in_b vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* latch_b has the stronger pull-up, so a rising vdd takes latch_b up first.
Xup_b   latch_b latch   vdd vdd sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xup     latch   latch_b vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Weak default pull-down, on only while latch_b is high
Xhold   latch   latch_b vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Reset to power-down when vdd_logic is lost while awake, sized to overcome
* Xup with the gate at vdd
Xreset  latch   reset   vss vss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Start-up asymmetry
Xc_out  latch   vss     cap_cmim w=4u l=4u
Xc_outb vdd     latch_b cap_cmim w=4u l=4u

* ----------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------
* The latch drives only these gates. A large load straight on the latch (the
* 200 um trim switches couple their gates to the rail) tipped it high while
* vdd rose with vdd_logic absent.
Xout_p  out     latch_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xout_n  out     latch_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoutb_p out_b   latch   vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xoutb_n out_b   latch   vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
Cw_in_b    in_b    vss 2f
Cw_latch   latch   vss 2f
Cw_latch_b latch_b vss 2f
Cw_out     out     vss 5f
Cw_outb    out_b   vss 5f

.ends level_shifter
