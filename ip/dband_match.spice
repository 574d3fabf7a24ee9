* ----------------------------------------------------------------------
* dband_match.spice
* Double-tuned lumped 140 GHz input match
* ----------------------------------------------------------------------

.subckt dband_match rf_in rf base_rf vb_rf vss
*.PININFO rf_in:I rf:O base_rf:O vb_rf:I vss:B

* The kit has no inductor model. Each L carries the series resistance that
* gives it a Q of 15 at 140 GHz (R = 2 pi 140 GHz L / 15). The values are
* tuned against the extracted dband_core behind its estimated RF paths
* (dband_wiring) for the highest responsivity at ss_hot with the worst S11
* of the four corners held under -9 dB.

* Shunt resonator at the pad
L0   rf_in   n0     46.0p
R0   n0      vss    2.698
XC0  rf_in   vss    cap_cmim w=4.2u l=4.2u

* Series inductor
L1   rf_in   n1     157.1p
R1   n1      rf     9.213

* Shunt choke, also the DC path for the base bias
L2   base_rf n2     177.1p
R2   n2      vb_rf  10.386

.ends dband_match
