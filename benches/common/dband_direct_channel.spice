* ----------------------------------------------------------------------
* dband_direct_channel.spice
* Awake D-band channel driven at logic level without the sequencer
* ----------------------------------------------------------------------
* The deck sets trim_code, rf_amp and t_rf. The probe current source pulls
* from det_out as Q1 does, so v(out) in an .ac run is the transimpedance.

.include ip/dband_channel.spice
.include benches/common/channel_sources.spice

.param   f_rf = 140g
.csparam f_rf = {f_rf}

* ----------------------------------------------------------------------
* Channel, RF source, probe and ADC load
* ----------------------------------------------------------------------
Xchan  rf_in bias_en precharge trim0 trim1 trim2 trim3 trim4 trim5
+      out vref det_out rep_out det_emitter vdd vdd_logic 0 dband_channel
Vemitter det_emitter 0 0

Vrf    rf_source 0 dc 0 ac 0 sin(0 {rf_amp} {f_rf} {t_rf})
Rrf    rf_source rf_in 50
Iprobe det_out 0 dc 0 ac 1
Cadc   out 0 2p
