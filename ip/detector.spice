* ----------------------------------------------------------------------
* detector.spice
* Cascode-buffered npn13G2 square-law detector
* ----------------------------------------------------------------------

.include ip/detector_load.spice

.subckt detector rf base vcas out emitter trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
*.PININFO rf:I base:I vcas:I out:O emitter:B trim0:I trim1:I trim2:I trim3:I trim4:I trim5:I vdd:B vss:B

* ----------------------------------------------------------------------
* Input device and cascode
* ----------------------------------------------------------------------
* Q1 runs near 10 uA, far below the current of peak fT. One emitter
* keeps its input capacitance near 5 fF, which the match resonates.
XQ1   coll base emitter vss npn13G2 Nx=1

* Cascode, 0.1 V overdrive at 10 uA
XM1   out  vcas coll vss sg13_hv_nmos w=10u l=0.5u ng=2
+     as=3.4p ad=1.9p ps=21.36u pd=10.76u

* DC block, 170 fF. Its bottom plate (MINUS) faces rf, where the match
* absorbs the plate parasitic more easily than at base.
Xcin  base rf   cap_cmim w=10.65u l=10.65u

* Fundamental short, 600 fF in two halves, so that the detector's and
* the replica's are drawn interleaved
Xcca  coll vss  cap_cmim w=9.97u l=20u
Xccb  coll vss  cap_cmim w=9.97u l=20u

* ----------------------------------------------------------------------
* Load with binary trim string, 100 kOhm at the mid code
* ----------------------------------------------------------------------
Xload out  trim0 trim1 trim2 trim3 trim4 trim5 vdd vss detector_load

.ends detector
