* ----------------------------------------------------------------------
* logic_sense.spice
* Level-shifter reset on loss of vdd_logic
* ----------------------------------------------------------------------

.subckt logic_sense vdd_logic en_b reset vdd vss
*.PININFO vdd_logic:I en_b:I reset:O vdd:B vss:B

* ----------------------------------------------------------------------
* Sense
* ----------------------------------------------------------------------
* The load is on only while the channel is awake (en_b low), so the sense
* draws no current in power-down.

* Long, to hold its awake current near 2 uA
Xload  reset en_b      vdd vdd sg13_hv_pmos w=0.5u l=20u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Wide, so reset stays within 30 mV of vss at 1.08 V and trips near 0.7 V
Xsense reset vdd_logic vss vss sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Minimum width, it only holds reset low once the channel is down
Xclear reset en_b      vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends logic_sense
