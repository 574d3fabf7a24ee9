* ----------------------------------------------------------------------
* dband_sequenced_channel.spice
* D-band channel driven by the sequencer through d_cosim
* ----------------------------------------------------------------------
* The deck sets rf_amp and t_rf, and what the sequencer's drive needs.

.include ip/dband_channel.spice
.include benches/common/sequencer_drive.spice

.param   f_rf = 140g

* ----------------------------------------------------------------------
* Channel, RF source and ADC load
* ----------------------------------------------------------------------
Xchan rf_in bias_en precharge trim0 trim1 trim2 trim3 trim4 trim5
+     out vref det_out rep_out det_emitter vdd vdd_logic 0 dband_channel
Vemitter det_emitter 0 0

* RF held on to the end by default. A deck that ends a burst sets t_rf_stop
* after its include, a whole number of cycles after t_rf, so that the second
* source cancels the first exactly from then on.
.param t_rf_stop = 1
Vrf      rf_source rf_return sin(0 {rf_amp} {f_rf} {t_rf})
Vrf_stop rf_return 0         sin(0 {-rf_amp} {f_rf} {t_rf_stop})
Rrf      rf_source rf_in     50
Cadc     out       0         2p
