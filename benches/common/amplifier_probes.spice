* ----------------------------------------------------------------------
* amplifier_probes.spice
* Signal, loop and common-mode probes of the amplifier bench
* ----------------------------------------------------------------------

* Signal current out of the detector output, as RF would draw
Isig      det_out         0        dc 0 ac 0

* Loop probes. A current J pushed around a series resistor R of the loop
* equals a series voltage J R in that branch, so each pair Ia, Ib is the
* voltage injection of Middlebrook's method and Ic the current injection,
* with no element added inside the amplifier. The main loop is broken at
* the first feedback unit, the vref buffer's loop at its sense resistor.
* R is read as r_dc, which equals the unit's small-signal resistance here.
* r3_cmc's r_ac reads 0.14% low, which spoils the loop gain below 10 kHz.
Ia        0                   xamp.fb1            dc 0 ac 0
Ib        out                 0                   dc 0 ac 0
Ic        0                   out                 dc 0 ac 0
Ia_buf    0                   xamp.buffer_sense   dc 0 ac 0
Ib_buf    xamp.buffer_output  0                   dc 0 ac 0
Ic_buf    0                   xamp.buffer_output  dc 0 ac 0

* Common-mode offset of both detector outputs, as Q1's area spread moves
* the detector current and the trimmed replica follows it
Icm_det   det_out         0        dc 0
Icm_rep   rep_out         0        dc 0

* One sigma of npn13G2 area in the kit's mismatch model
.csparam q1_area_sigma = 0.1
