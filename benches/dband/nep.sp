* ----------------------------------------------------------------------
* nep.sp
* D-band output noise at 1 kHz over the channel responsivity
* ----------------------------------------------------------------------
* KLU gives wrong .noise results in this ngspice, so the sparse solver is
* used for the whole deck. The save list is cleared before .noise, which
* runs nothing while it is set. Every device's contribution is printed for
* the load flicker share and the amplifier's input noise that the post
* scripts take from the log.

.options sparse

.param trim_code = 32
.param rf_amp    = 6.32m
.param t_rf      = 100p
.param rf_cycles = 50

.csparam rf_cycles = {rf_cycles}

.include benches/common/dband_direct_channel.spice

.control
.include benches/common/channel_response.ctl

* Closed-loop gain of the amplifier at 1 kHz, from det_out - rep_out to out,
* which refers the amplifier's devices in the listing to its input
let amp_gain = $amp_gain
print amp_gain

* Output noise at 1 kHz, RF off, 50 ohm source
alter iprobe ac = 0
alter vrf ac = 1
delete all
noise v(out) vrf lin 1 1k 1k 1
let onoise_nv = onoise_spectrum * 1e9
let nep_pw = onoise_spectrum / $response * 1e12
print nep_pw onoise_nv
print all
.endc
