* ----------------------------------------------------------------------
* amp.sp
* Difference amplifier loop gain, gain and range
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Awake core and amplifier under test, RF source off
* ----------------------------------------------------------------------
Vrf       rf_source       0        0
Rrf       rf_source       rf_in    50

.include benches/common/awake_core.spice

.include benches/common/amplifier_probes.spice

.control
.include benches/common/amplifier_response.ctl
.endc

.end
