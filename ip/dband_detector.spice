* ----------------------------------------------------------------------
* dband_detector.spice
* Cascode-buffered npn13G2 square-law detector for 140 GHz
* ----------------------------------------------------------------------
* The W-band detector's device, cascode and load, with the DC block and
* the collector short sized again for 140 GHz.

.include ip/detector_load.spice

.subckt dband_detector rf base vcas out emitter trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
*.PININFO rf:I base:I vcas:I out:O emitter:B trim0:I trim1:I trim2:I trim3:I trim4:I trim5:I vdd:B vss:B

* ----------------------------------------------------------------------
* Input device and cascode
* ----------------------------------------------------------------------
* Q1 near 10 uA from the W-band bias generator, one emitter
XQ1   coll base emitter vss npn13G2 Nx=1

* Cascode, 0.1 V overdrive at 10 uA
XM1   out  vcas coll vss sg13_hv_nmos w=10u l=0.5u ng=2
+     as=3.4p ad=1.9p ps=21.36u pd=10.76u

* DC block, 150 fF (7.6 Ohm at 140 GHz). The hand model's responsivity
* changes by about 1% from 100 fF to 700 fF, so the plate is held near the
* W-band's, whose bottom plate (MINUS) on rf the match absorbs.
Xcin  base rf   cap_cmim w=10u l=10u

* Collector short, 300 fF in two halves drawn interleaved with the
* replica's: 3.8 Ohm at 140 GHz, so Q1's collector swings by under 0.2%
* of its base drive (gm 0.37 mS). Half the W-band's plates, since a
* larger short changes nothing at the base and lengthens the input row.
Xcca  coll vss  cap_cmim w=9.97u l=10u
Xccb  coll vss  cap_cmim w=9.97u l=10u

* ----------------------------------------------------------------------
* Load with binary trim string, 100 kOhm at the mid code
* ----------------------------------------------------------------------
Xload out  trim0 trim1 trim2 trim3 trim4 trim5 vdd vss detector_load

.ends dband_detector
