* ----------------------------------------------------------------------
* detector_load.spice
* 100 kOhm rhigh load of a detector, with its binary trim string
* ----------------------------------------------------------------------

.subckt detector_load out trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
*.PININFO out:B trim0:I trim1:I trim2:I trim3:I trim4:I trim5:I vdd:B vss:B

* Units are 2 um wide because the rhigh flicker term at 0.5 um breaks
* the noise budget. Segment K is 2^K LSBs (1.53 kOhm) plus one switch
* on-resistance (160 Ohm), so a carry that swaps on-switches leaves the
* code-to-load curve linear to within 0.2 LSB at typical. Mid code
* 32 is 100 kOhm at typical.

* Segment 5
XR5a  vdd  n5a  vss  rhigh w=2u l=17.225u
XR5b  n5a  n5b  vss  rhigh w=2u l=17.225u
XR5c  n5b  n5c  vss  rhigh w=2u l=17.225u
XR5d  n5c  n4   vss  rhigh w=2u l=17.225u

* Segment 4
XR4a  n4   n4a  vss  rhigh w=2u l=17.28u
XR4b  n4a  n3   vss  rhigh w=2u l=17.28u

* Segments 3 to 0
XR3   n3   n2   vss  rhigh w=2u l=17.395u
XR2   n2   n1   vss  rhigh w=2u l=8.75u
XR1   n1   n0   vss  rhigh w=2u l=4.43u
XR0   n0   nb   vss  rhigh w=2u l=2.27u

* Fixed base, 50.1 kOhm
XRBa  nb   nba  vss  rhigh w=2u l=17.58u
XRBb  nba  nbb  vss  rhigh w=2u l=17.58u
XRBc  nbb  nbc  vss  rhigh w=2u l=17.58u
XRBd  nbc  out  vss  rhigh w=2u l=17.58u

* Trim switches, on while trimK is low. The string sits within 0.6 V of
* vdd, so every switch sees nearly the full gate drive. 40 um gives
* 106 Ohm at ff_cold to 224 Ohm at ss_hot, far below one LSB, in four
* fingers that keep the extracted netlist small.
XS5   vdd  trim5 n4   vdd  sg13_hv_pmos w=40u l=0.45u ng=4
+     as=10.6p ad=7.6p ps=62.12u pd=41.52u
XS4   n4   trim4 n3   vdd  sg13_hv_pmos w=40u l=0.45u ng=4
+     as=10.6p ad=7.6p ps=62.12u pd=41.52u
XS3   n3   trim3 n2   vdd  sg13_hv_pmos w=40u l=0.45u ng=4
+     as=10.6p ad=7.6p ps=62.12u pd=41.52u
XS2   n2   trim2 n1   vdd  sg13_hv_pmos w=40u l=0.45u ng=4
+     as=10.6p ad=7.6p ps=62.12u pd=41.52u
XS1   n1   trim1 n0   vdd  sg13_hv_pmos w=40u l=0.45u ng=4
+     as=10.6p ad=7.6p ps=62.12u pd=41.52u
XS0   n0   trim0 nb   vdd  sg13_hv_pmos w=40u l=0.45u ng=4
+     as=10.6p ad=7.6p ps=62.12u pd=41.52u

.ends detector_load
