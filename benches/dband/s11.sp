* ----------------------------------------------------------------------
* s11.sp
* Input reflection of the matched D-band core
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Ports and awake core
* ----------------------------------------------------------------------
Vport1    rf_in 0 dc 0 ac 1 portnum 1 z0 50

* ngspice's .sp needs a second port, so it sits on its own 50 ohm
* termination with nothing else attached.
Vport2    spare 0 dc 0 ac 0 portnum 2 z0 50
Rspare    spare 0 50

.include benches/common/dband_awake_core.spice

.control
sp lin 21 130g 150g
let s11_db     = db(s_1_1)
let s11_max_db = vecmax(s11_db)
print s11_max_db

set wr_singlescale
set wr_vecnames
option numdgt = 9
wrdata s11.txt s11_db
.endc

.end
