* ----------------------------------------------------------------------
* input_match.spice
* Double-tuned lumped 94 GHz input match
* ----------------------------------------------------------------------

.subckt input_match rf_in rf base_rf vb_rf vss
*.PININFO rf_in:I rf:O base_rf:O vb_rf:I vss:B

* The kit has no inductor model. Each L carries the series resistance that
* gives it a Q of 15 at 94 GHz (R = 2 pi 94 GHz L / 15). The values are
* tuned against the extracted core behind its estimated RF paths
* (core_wiring) for the best worst-case S11 over the four corners.

* Shunt resonator at the pad
L0   rf_in   n0     32.9p
R0   n0      vss    1.295
XC0  rf_in   vss    cap_cmim w=7.87u l=7.87u

* Series inductor
L1   rf_in   n1     307.6p
R1   n1      rf     12.11

* Shunt choke, also the DC path for the base bias
L2   base_rf n2     496.8p
R2   n2      vb_rf  19.56

.ends input_match
