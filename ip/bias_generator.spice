* ----------------------------------------------------------------------
* bias_generator.spice
* PTAT bias, vb reference, cascode and amplifier bias
* ----------------------------------------------------------------------

.subckt bias_generator en en_b pre pre_b vb vcas vref iamp vdd vss
*.PININFO en:I en_b:I pre:I pre_b:I vb:O vcas:O vref:O iamp:O vdd:B vss:B

* ----------------------------------------------------------------------
* PTAT core
* ----------------------------------------------------------------------
* Mirror unit of 5 uA, 8u/4u over 77k of rppd (0.39 V of degeneration)
xra   vdd  sa   vss  rppd         w=0.5u l=150u
xma   ca   pb   sa   vdd  sg13_hv_pmos w=8u   l=4u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrb   vdd  sb   vss  rppd         w=0.5u l=150u
xmb   pb   pb   sb   vdd  sg13_hv_pmos w=8u   l=4u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Delta-Vbe pair, 1:8, common centroid
xqa   na   na   vss  vss  npn13G2 Nx=1
xqb1  nc   na   ne   vss  npn13G2 Nx=1
xqb2  nc   na   ne   vss  npn13G2 Nx=1
xqb3  nc   na   ne   vss  npn13G2 Nx=1
xqb4  nc   na   ne   vss  npn13G2 Nx=1
xqb5  nc   na   ne   vss  npn13G2 Nx=1
xqb6  nc   na   ne   vss  npn13G2 Nx=1
xqb7  nc   na   ne   vss  npn13G2 Nx=1
xqb8  nc   na   ne   vss  npn13G2 Nx=1

* The core resistor is rppd alone. Its sheet spreads 234 to 286 Ohm/sq
* (rhigh 1020 to 1700) and its +170 ppm/K leaves the core current close
* to PTAT, so Q1 holds 7.6 to 13.1 uA over the corners and their
* crossings, where rhigh gave 5.9 to 18.2 uA. Any rhigh share brings its
* sheet spread back. An rsil share would flatten the current over
* temperature, but the hot corners' responsivity would fall with it.
* Ic R_L now carries the rhigh to rppd sheet ratio, 0.8 to 1.2 V.
xrp   ne   vss  vss  rppd         w=2u   l=85.9u

* Self-biased cascodes hold both collectors near one Vbe at any supply
xmna  ca   ca   na   vss  sg13_hv_nmos w=5u   l=0.5u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xmnb  pb   ca   nc   vss  sg13_hv_nmos w=5u   l=0.5u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------
* The sense inverter is supplied from pb and reads vcas. It pulls pb down
* only while vcas is low, and both of its devices are off once the core
* runs, so the branch draws no static current. xmst is long to keep the
* kick gentle: a hard one overshoots vcas while vb is still low, and
* Q1's floating collector then rises toward 1.5 V.
xmsp  st   vcas pb   vdd  sg13_hv_pmos w=0.5u l=1u   ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmsn  st   vcas vss  vss  sg13_hv_nmos w=0.5u l=4u   ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmst  pb   st   sn   vss  sg13_hv_nmos w=0.5u l=4u   ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmse  sn   en   vss  vss  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* ----------------------------------------------------------------------
* vb reference
* ----------------------------------------------------------------------
* 10 uA into one diode at Q1's current density. vb has no series filter,
* because the detectors' base current through one would leave a drop that
* relaxes after precharge.
xrv1  vdd  sv1  vss  rppd         w=0.5u l=150u
xmv1  vb   pb   sv1  vdd  sg13_hv_pmos w=8u   l=4u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrv2  vdd  sv2  vss  rppd         w=0.5u l=150u
xmv2  vb   pb   sv2  vdd  sg13_hv_pmos w=8u   l=4u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xqv1  vb   vb   vss  vss  npn13G2 Nx=1

* ----------------------------------------------------------------------
* Cascode replica
* ----------------------------------------------------------------------
* Half unit of 2.5 uA
xrc1  vdd  sch  vss  rppd         w=0.5u l=150u
xrc2  sch  sc   vss  rppd         w=0.5u l=150u
xmc   vcas pb   sc   vdd  sg13_hv_pmos w=4u   l=4u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* xmr is one finger of the detector cascode (10u/0.5u, two fingers, at
* 10 uA) scaled to 2.5 uA at the same current density. nx sits where Q1's
* collector will, Vbe plus a PTAT drop, near 0.9 V. xrx is rppd like xrp,
* so the drop is Delta-Vbe times a resistor ratio.
xmr   vcas vcas nx   vss  sg13_hv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u  pd=5.68u
xrx1  nx   xm   vss  rppd         w=0.5u l=90.5u
xrx2  xm   qx   vss  rppd         w=0.5u l=90.5u
xqx   qx   qx   vss  vss  npn13G2 Nx=1

* ----------------------------------------------------------------------
* vref and amplifier bias
* ----------------------------------------------------------------------
* Vbe plus a PTAT drop, near 1.4 V at every corner. xrf is rppd like xrp,
* in four units that fit the row of mirror resistors.
xrr1  vdd  srh  vss  rppd         w=0.5u l=150u
xrr2  srh  sr   vss  rppd         w=0.5u l=150u
xmrf  vref pb   sr   vdd  sg13_hv_pmos w=4u   l=4u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xrf1  vref vr1  vss  rppd         w=0.5u l=140.1u
xrf2  vr1  vr2  vss  rppd         w=0.5u l=140.1u
xrf3  vr2  vr3  vss  rppd         w=0.5u l=140.1u
xrf4  vr3  qr   vss  rppd         w=0.5u l=140.1u
xqr   qr   qr   vss  vss  npn13G2 Nx=1

* 10 uA into the amplifier's diode
xri1  vdd  si1  vss  rppd         w=0.5u l=150u
xmi1  iamp pb   si1  vdd  sg13_hv_pmos w=8u   l=4u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xri2  vdd  si2  vss  rppd         w=0.5u l=150u
xmi2  iamp pb   si2  vdd  sg13_hv_pmos w=8u   l=4u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
* Mirror gate to vdd, every HBT node to vss
xmpd1 pb   en   vdd  vdd  sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmpd2 ca   en_b vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmpd3 na   en_b vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmpd4 nc   en_b vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmpd5 nx   en_b vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmpd6 vref en_b vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends bias_generator
