.. ----------------------------------------------------------------------
.. design_review.rst
.. Review findings of the channel plan and their tests
.. ----------------------------------------------------------------------

=====================================
babyradiometer design review findings
=====================================

1 Review of the plan
====================

Before any design work the plan of the channel was read against the
specification, and concrete cases were worked through it by hand from the
kit's model cards. No simulation was run for that reading.
Every finding below changed the plan, and no limit of the specification was
eased. The last column says what the named bench showed in the runs listed
in the datasheet (section 4 of the babyradiometer datasheet).

The findings, their fixes and the benches that cover them are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and what it shows now
   * - R1
     - The kit spreads every npn13G2 by 10% in area, so Q1 and the replica
       differ by 14% in current (one sigma), 1.41 V at the output. A third of
       the samples rail.
     - serious
     - Six-bit trim of the replica load, found by a trim search with RF off
       and held by the sequencer through a frame. Offset reported before the
       search.
     - chan with mismatch samples at tt, trim search in the deck. The
       30-sample record of 2026-12-24 (runs/chan_mismatch30.log) reads
       3.864 to 5.158 MV/W, finds codes 18 to 63 (one sigma 10.8 codes) and
       leaves residuals of -66.86 to +202.43 mV. The trim covers about
       3 sigma, and a part beyond code 63 keeps its offset at out (case A3).
   * - R2
     - A single L-section match cannot hold S11 under -8 dB from 88 to
       100 GHz with inductors of Q 15 (best -4.7 to -5.6 dB).
     - serious
     - Double-tuned match with a shunt resonator ahead of L1, an rppd across
       L2 kept as the fallback, responsivity target raised to 400 kV/W.
     - s11 and det at every corner on the extracted core, with the match
       fitted again on it: -11.04 dB and 315.8 kV/W at worst (ss_hot),
       without the rppd fallback.
   * - R3
     - rhigh loads at the default 0.5 um width give about 500 nV/rtHz of
       flicker noise at det_out, which breaks the NEP limit at the floor.
     - serious
     - Loads of 2 um wide rhigh.
     - nep at every corner, printing the share of the load flicker terms
       (rl_flicker_share) from the per-device noise listing: 10 to 16% of the
       output noise power, NEP 1.20 pW/rtHz at worst (ss_hot).
   * - R4
     - main at 2 x 10^6 steps would take 20 to 40 minutes and the model
       bench another two hours of CPU time.
     - serious
     - RF window of 0.5 us with the step capped only inside it, minutes =
       40, and one run per corner for each model parameter.
     - main at tt. The first two main decks did not finish or stopped (see
       the design notes). On the extracted core the RF window is 0.15 us with
       the step set by the truncation error, and main's figure is a lower
       bound. The time of each configuration's run is the last results
       table of the datasheet (section 4), and case P1 below holds the
       budget.
   * - R5
     - At ss_cold the bias current is 6.1 uA, and charging the vb bypass
       takes past the precharge count.
     - moderate
     - Precharge count of 20 cycles at 10 MHz, with precharge bypassing the
       vb filter.
     - startup and wake at ss_cold: 0.61 us and 3.08 us.
   * - R6
     - Forcing out to vref while the amplifier is powered opens its loop and
       drags the vref tap.
     - moderate
     - out is clamped only while bias_en is low. Precharge shorts det_out to
       rep_out.
     - wake at every corner, printing vref's largest excursion after the
       precharge release (vref_excursion_mv): 0.25 mV at most, since vref
       no longer charges the cascode gate (case A2).
   * - R7
     - With vdd_logic absent at 3.6 V and 85 C, a level shifter can land
       awake and draw about 115 uA.
     - moderate
     - A weak long-channel pull-down in each shifter that settles it to its
       power-down state.
     - pd at ss_hot and ff_cold at 85 C, worst of four phases: 2.92 nA.
       The trim shifters failed this case at first (19.8 uA) and were
       mended.
   * - R8
     - Timing out against its own value 10 us later passes an output stuck
       at a rail.
     - moderate
     - The wake figure counts only an output that settles on the expected
       side of vref and within 0.3 V of it.
     - wake, and the planted fault that swaps the amplifier inputs, which
       the sign-off run's faults check plants.
   * - R9
     - A model that took its responsivity from the chan figure would agree
       with it by construction.
     - moderate
     - The model takes its parameters from block runs and is compared with
       the whole channel simulated in the same command.
     - model_agreement at every corner in the whole run of e46fedd: 0.17 to 0.22 dB, the model above the transistors. The planted divider fault gives model_output_ratio 4.98 to 5.00, which fails.

2 Second review
===============

A second reading of the plan raised three more cases. Each held for the
plan as written and is listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and what it shows now
   * - S1
     - The sequencer samples the trim code only on leaving power-down, so a
       search that writes trim_in while the channel is awake compares the
       same code every time and ends at 0 or 63.
     - serious
     - Each search step is a power-down, a write of trim_in, a wake, a wait
       for settling and a comparison. The code stays held through a frame.
     - logic runs the search through the sequencer against a stand-in
       comparator for four balance codes (0, 21, 32 and 63).
   * - S2
     - No bench checked the 1.5 V limit across the HBTs, and the usual
       Delta-Vbe core puts a PTAT collector near the rail.
     - moderate
     - The PTAT collectors are cascoded in both modes. wake and pd record
       the largest junction and collector-emitter voltage of every HBT of
       the channel.
     - Rows hbt_voltage_awake and hbt_voltage_powerdown of the project's
       configuration, at most 1.5 V: 1.20 V and 1.09 V at worst.
   * - S3
     - With the detector and replica balanced, the output reaches vref as
       soon as the amplifier is up, whatever the detector currents do, so
       the wake row could not see the detectors settle.
     - moderate
     - wake runs the replica one code below the detector, so out settles
       about 150 mV above vref. Since case A2, out alone is timed to 1% of
       that offset as the row detector_settling.
     - wake at every corner: out settles 123 to 232 mV above vref, and
       within 1% of that offset 3.22 to 3.88 us after the enable edge.

3 Review of the channel as built
================================

The first cut of the channel changed the plan in three places: the vb filter
was left out, the difference amplifier drives its divider and reference input
from an internal buffer of vref, and the level shifters drive their outputs
through inverters. The circuits, the benches and the sign-off logs of a whole
run at the four corners were then read against the specification, with one
DC sweep of the probe current at ff_cold. The cases of the next table were
found and mended at their cause. No limit of the specification was eased, and
each case is now a row or a phase of a bench.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and what it shows now
   * - A1
     - ff_cold, a DC current drawn from det_out as RF would. out - vref
       follows ten times the input only up to 1.15 V, then jumps to the
       rail, because the vref buffer sinks one unit while the divider
       returns up to 1.7 units into it. At -40 dBm out - vref is already
       0.98 V at ff_cold. No bench saw it, because chan and nep use a
       small-signal transimpedance.
     - serious
     - The buffer sinks three units. The input pairs are 24 um by 24 um,
       near strong inversion, so each stays linear over the 0.2 V of input
       at full swing.
     - Rows channel_compression at every corner and
       channel_compression_mismatch in ten samples at tt: at -38 dBm the
       output change is within 0.01 dB of its small-signal value, with out
       0.50 V to 1.26 V above vref, in the whole sign-off run of 2026-12-23 (datasheet section 4). The amp bench's
       out_linear_v reaches 1.48 V to 2.22 V, about 50 mV short of the
       rail.
   * - A2
     - ss_cold, wake. vref charged the 160 um by 10 um gate of the signal
       tail's cascode from about 1.5 uA and was at 1.16 V when precharge was
       released, against 1.337 V. Timed on v(out) alone, the wake took
       5.31 us. The wake figure was out - vref, and vref is no pin.
     - serious
     - The cascode's gate is on the buffered reference and the cascode is
       12 um by 6 um. Smaller compensation in the buffer (0.73 pF) and the
       main loop (0.44 pF) let the amplifier wake under its own feedback
       during precharge.
     - wake_time on v(out) alone: 2.76 to 3.11 us (3.08 us at ss_cold).
       Row detector_settling, 1% of the one-code step on the same pin: 3.22
       to 3.88 us. vref moves by 0.25 mV at most after release. Both in
       the whole sign-off run of 2026-12-23 (datasheet section 4), and at most 3.09 us and 3.89 us at the crossings
       (runs/crossings.log).
   * - A3
     - tt, mismatch. The untrimmed offset was read from out, which rails in
       three of ten samples, so its 3 sigma was a statistic of clipped
       values. One residual of the 30-sample record was -98 mV, more than
       half a step, against the 55 mV that the datasheet gave.
     - moderate
     - The offset is ten times rep_out - det_out at the mid code, ahead of
       the gain. The residual is quoted from the record.
     - channel_offset, a 3 sigma band of -4.96 V to +4.53 V in the
       30-sample record of 2026-12-24 (runs/chan_mismatch30.log), which
       leaves residuals of -66.86 mV to +202.43 mV. The +202.43 mV sample
       lies beyond the trim's range and ends at code 63 with that offset
       left at out (datasheet, section 4).
   * - A4
     - Channel awake, vdd_logic lost. Both pull-downs of every level
       shifter lose their drive and the weak default is gated off by
       latch_b, so the channel stays awake at about 95 uA.
     - moderate
     - A sense on the 3.3 V rail, supplied only while en_b is low, resets
       every latch through a small nMOS when vdd_logic falls below about
       0.65 V, and releases itself in power-down.
     - A fourth phase of pd, vdd_logic removed during a second wake: 0.15 nA
       at ss_hot and 2.85 nA at ff_cold in the whole sign-off run of 2026-12-23 (datasheet section 4). With the
       reset tied off in a scratch copy the phase read 115 uA and 193 uA.
   * - A5
     - Extracted core. det saved a net inside the core and every bench read
       Q1 and the HBTs by their schematic device names, which extraction
       renames or drops. The extracted-core rows would get no figure.
     - moderate
     - Q1's emitter is a port of the core (det_emitter), read through a 0 V
       source, and vref is a pin of the channel. HBT terminal nodes are
       saved by both names and the devices are found in the run's netlist.
     - det, chan, nep, startup, wake, pd and main ran on the extracted core
       at their corners in the whole sign-off run of 2026-12-23 (datasheet section 4), with Q1's current read at
       det_emitter and the largest HBT voltage 1.20 V awake and 1.09 V in
       power-down.

4 Changes since the review
==========================

The vb filter stays out, because a filter resistor in the base-current path
would relax after precharge, and the replica trim cancels the common vb noise
at the output instead. The review above read the vref buffer and the
inverter outputs of the level shifters as built. The drawn core added no
change of circuit beyond narrower trim switches (40 um in four fingers), whose
on-resistance each trim segment now allows for, and a match fitted again on
the extracted core.

5 Second review of the channel as built
=======================================

The drawn core, the model and the flow were read once more at the signed-off
state, with short decks on the schematic core at tt and ss_hot. The cases of
the next table were found. No limit of the specification was eased, and each
case is now a row, a figure or a check of a bench.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test
   * - B1
     - 1 V ac on the 3.3 V rail, trimmed operating point. vdd to out - vref
       is about -54 dB at 1 kHz and rises 20 dB a decade to +3.4 dB at
       1 MHz, because the Miller capacitor returns to stage 1, whose PMOS
       mirror follows vdd.
     - serious for an array
     - The input pairs fold through PMOS cascodes into an nMOS mirror and
       an nMOS output stage, so the Miller capacitor lies between nodes
       referred to vss. The vref buffer is folded the same way. The phase
       margin of both loops stays above 55 degrees with 2 pF.
     - Rows supply_rejection_1khz (at most -60 dB) and
       supply_rejection_1mhz (at most -20 dB) of the supply bench at every
       corner, on the extracted core with the schematic amplifier
   * - B2
     - Crossings of fast passives with 85 C. Q1 runs at 18.2 uA against the
       core's own row of at most 15 uA, which the crossings did not judge.
       The spread of 3.07 to 1 is wider than the row's 3 to 1.
     - moderate
     - The PTAT core resistor, and the nx and vref resistors in their old
       ratios, are rppd, so Q1's current stays close to PTAT and free of
       rhigh's sheet spread and temperature coefficient.
     - q1_bias_current at the four corners, and at the four crossings in
       runs/crossings.log (7.56 to 13.09 uA)
   * - B3
     - Every corner, wake. ready rose 2.33 us after enable with out still
       70 to 195 mV short of settled against a 1% band of about 15 mV.
     - moderate
     - ready rises SETTLE_CYCLES (18) clocks after the precharge release,
       about 4.0 us after enable. The datasheet's claim of a usable output
       1.0 us after ready is gone.
     - Rows ready_time (at most 5 us) and ready_settled (at most 1% of the
       step at the rise of ready) of the wake bench at every corner, and the
       logic bench's check of the band at ready
   * - B4
     - ss_cold, model. TRIM_STEP was 5.04 mV against 12.6 mV, and
       PRECHARGE_OFFSET 79 mV, because both were read at the release while
       out still settled.
     - moderate
     - The trim step comes from operating points at codes 31 and 32, the
       precharge offset from an operating point with precharge held.
     - The model bench's parameter list at every corner (trim_step_mv
       against trim_step_out_mv, and precharge_offset_mv against
       release_offset_mv), and model_agreement
   * - B5
     - The two Q1 sat side by side between dummies, the collector caps side
       by side, and the 1:8 row had no end dummies.
     - moderate
     - Collector shorts split in halves and interleaved ABBA, a dummy
       npn13G2 at each end of the 1:8 row. Q1 stays one single-emitter
       device a side, mirrored between dummies, for the reason that the
       datasheet gives (section 1).
     - DRC, LVS and q1_bias_current of radiometer_core.toml, the extracted
       rows of the channel, and the layout plot
   * - B6
     - Flow, fast corner. The enable synchroniser's own path had 0.123 ns of
       hold slack with no clock uncertainty. enable had no false path,
       rst_n no synchroniser, and trim_in's window was not stated.
     - moderate
     - Clock uncertainty for setup and hold, enable and rst_n as false paths
       into their synchronisers, a reset synchroniser, and trim_in stable
       from two cycles before enable until ready.
     - sequencer_setup_slack, sequencer_hold_slack and sequencer_route of
       the flow bench, and the logic bench's moves of trim_in outside, at
       the edges of and inside its window
   * - B7
     - The drawn core is about twice the planned 0.03 mm2.
     - minor
     - The reason stands beside the budget in the datasheet (section 5).
     - none

6 Review of the column, D-band and sign-off plan
================================================

The plan's sections for the column, the D-band variant and the sign-off time
were read against the timings of the signed-off run. The cases of the next
table were found, and the plan was changed as the fix says.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test
   * - P1
     - The sign-off run took 46 minutes and 115 CPU-minutes, with seven
       cores idle beside main, a 13-minute tail from the fault that reran
       the whole model bench, and the configurations one after another.
     - serious
     - The configurations run side by side, each with its own share of the
       cores, and the divider fault in the model is aimed at the short
       model_ratio bench. Budget of 40 minutes on 8 cores and 170
       CPU-minutes.
     - The wall and CPU time of each configuration, printed by ``make
       test`` and written into the last results table
   * - P2
     - The D-band's whole sequenced 140 GHz step would take 65 to 90
       minutes to read 1 MV/W as a lower bound.
     - serious
     - The D-band's main function is its channel bench at every corner. The
       sequenced step is a make target whose result is recorded.
     - Rows dband_channel_responsivity and dband_channel_responsivity_mismatch
       of dband.toml. ``make dband-main`` reads the sequenced D-band channel
       from a 25 ns burst of 140 GHz, as main is read (case C3), and records
       its result in runs/dband_main.log.
   * - P3
     - Four pixels in one RF run cost about 3.7 times the channel a step,
       and crosstalk cannot be read while every pixel is driven.
     - serious
     - Crosstalk, supply and bias paths read at baseband by pulling one
       det_out with its RF current change, detector currents from one
       50-cycle transient a corner.
     - Not built yet. The column stands in signoff/pending.
   * - P4
     - A D-band detector aimed at 100 kV/W at ss_hot gives a channel just
       under 1 MV/W.
     - serious
     - The first cut aims at 160 kV/W at ss_hot after extraction.
     - Rows dband_detector_responsivity and dband_channel_responsivity at
       ss_hot on the extracted dband_core (case D2).
   * - P5
     - The column's supply rejection, against the amplifier as it was
       (case B1).
     - moderate
     - The amplifier is changed before it is drawn, as case B1 says.
     - The supply rows of the single channel (case B1). The column's own
       rows are not built yet.

7 Review of the folded amplifier as built
=========================================

The folded amplifier, the sequencer, the model, the layout and the flow were
read at the signed-off state, with operating points of every amplifier
device at three corners, held-out decks on the trimmed channel for the
supply and ground paths, a burst deck for main and a sweep of the drawn
core's RF return. The next table holds the five cases, with the fix of
each and the test that covers it. The figures of the fixes are in the
datasheet's section 4, from the sign-off run that its tables name.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test
   * - C1
     - ss_cold and ss_hot, wake. ready rose at 4.03 us, while out reached
       the detector's band (1% of the one-code step, about 1.5 mV) only at
       4.12 and 4.09 us, and sat 2.0 to 2.4 mV away at ready. ready_settled
       takes its band from the whole 1.5 V wake step and could not see it.
     - moderate
     - SETTLE_CYCLES is 24, so ready rises at 4.63 us, about 0.3 us after
       the latest entry into the band at the corners and the crossings,
       and 0.37 us inside the 5 us of ready_time.
     - ready_in_detector_band (out's distance from settled at ready in
       percent of the one-code step, at most 1%) at every corner, and in
       the crossings record
   * - C2
     - Every corner, noise. The folded amplifier's input noise at 1 kHz was
       223 to 304 nV/rtHz over the corners and up to 311 at the crossings,
       read from a copy biased by an ideal source, against a budget of 100.
       It was 41% of the channel's output noise power.
     - moderate
     - Both pairs run at W/L 2 (gm/Id about 10) with 640 um2 for the signal
       pair, held by det_out's settling, and 1680 um2 for the feedback pair.
       The folds are rppd resistors set by a replica of the fold, the
       cascodes are larger, the mirror carries 1.5 uA and the divider units
       are halved. Sizes and the attempts that failed are in the design
       notes, section 4.
     - amplifier_input_noise, the amplifier's devices summed in nep's
       listing at the channel's own bias and referred to the input by the
       closed-loop gain of the same run, at every corner and in the
       crossings record, and channel_nep
   * - C3
     - tt, main. main read 1.29 MV/W at the end of a 0.15 us RF step
       against 5.09 MV/W from chan, because the baseband had not settled,
       and took 28 minutes. The burst's first 2 ns carried no rectified
       current, because the time step had grown to 2 ns.
     - moderate
     - main gives a 25 ns burst of whole cycles 7 us after ready, with RF
       off after it. A pilot source puts two breakpoints 1 ps apart at the
       burst's start, which cuts the step to 0.1 ps. tools/burst_area.py
       divides the area of out - vref over the burst and 8 us of settling
       by the burst's energy.
     - channel_responsivity_typical from main at tt, against chan at tt in
       the same run, and the post script's rectified current in the
       burst's first nanosecond
   * - C4
     - ss_hot, amplifier at rest. The signal-tail cascode had Vds 0.229 V
       against a Vdsat of 0.267 V, with its gate on buffer_output, and the
       gain fell to 9.965 at det_out 1.51 V and 9.943 at 1.40 V. The gain
       was never run with the input common mode that Q1's spread gives.
     - moderate
     - Both tails are cascoded from tail_bias, a diode about 0.25 V above
       a cascode's Vgs, so their drains sit at the same level. At det_out
       1.49 V (ss_hot, three sigma of Q1's area) the signal cascode keeps
       0.14 V above its saturation voltage.
     - amplifier_gain_low_input and amplifier_gain_high_input, the
       closed-loop gain with det_out and rep_out moved down and up by three
       sigma of Q1's area, at every corner and in the crossings record
   * - C5
     - The shunt choke L2 landed at vb_rf on the core's left edge, while
       vb_rf's 4 pF bypass sat at the top right, so its RF current ran
       about 95 um of Metal3 and 110 um of TopMetal1 (about 0.2 nH) and
       returned through vss. Magic extracts no inductance, so every row saw
       an ideal RF ground. With 200 pH of Q 10 in series with L2, worst S11
       was -7.3 dB (ss_cold) against -8 dB, and the detector 261 kV/W at
       ss_hot against 311.
     - serious
     - The input row is drawn at the bottom of the core over an RF bay. A
       1 pF bypass stands on vb_rf's and vss's pins, side by side, where
       L2 lands. The rf, C_in-to-base, vb_rf and emitter paths are
       estimated from their drawn length, width and layer, with their
       metal and via resistance, in core_wiring, which every bench puts in
       series at the core's pins. The match was fitted again with it.
     - input_match and detector_responsivity at every corner, through
       core_wiring on the extracted core (datasheet, section 4)

Three lesser cases were mended without a row. The comment that each fold
cascode keeps current while both pairs steer their whole tails to one side
was false, and the amplifier's source now says that the cascode on that side
is cut off at that overload. The trim_in window written in the constraints
and the logic bench's window now agree: the code is loaded on the third
clock edge after enable rises (the fourth when enable meets the first flop's
aperture), the logic bench moves trim_in at each period around the rise
and checks the loaded code against that edge, and trim_in must be stable
from two clock cycles before enable until ready. The Dicke integrator's first sample after each
switch was not changed; its 0.07% temperature gain error is recorded in the
datasheet's open items.

8 Review of the D-band variant as built
=======================================

The D-band channel was built as the plan's section 8 says and run at the
four corners on its extracted core. The cases of the next table were found.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test
   * - D1
     - The match sized by the hand model at typical capacitance gave a
       worst S11 of -6.14 dB at ff_cold and -7.95 dB at tt on the extracted
       dband_core, because the band edges had 0.5 dB to spare before the
       corners' capacitor spread.
     - serious
     - The match was fitted again on the extracted core at the four
       corners, for the highest ss_hot responsivity with the worst S11
       under -9 dB.
     - dband_input_match at every corner, and the planted fault
       dband_choke_wband_value, which leaves the shunt choke at its W-band
       value
   * - D2
     - The detector reads 158.2 kV/W at ss_hot (the dband.toml table of
       the datasheet's section 4), 1% under the first cut's aim of
       160 kV/W. The 14.3% band at ff_cold bounds the base node's
       loaded Q, and no match of the refit that held S11 under -9 dB gave
       more than 158 kV/W there.
     - minor
     - Kept. The row of 132 kV/W holds with 20% to spare, and the channel
       reads 1.55 MV/W at ss_hot against its row of 1 MV/W.
     - dband_detector_responsivity and dband_channel_responsivity at every
       corner
   * - D3
     - The detector's response falls with frequency above 135 GHz, and at
       ss_hot it lies under 132 kV/W above about 147 GHz (121 kV/W at
       150 GHz in the D-band model bench's band runs of the run that the
       datasheet's results tables name).
     - minor
     - Kept. The D-band rows are set at 140 GHz, and the band's whole
       response enters the model's noise bandwidth.
     - The band plot of the datasheet's section 6, drawn with the row's
       limit marked at 140 GHz only

9 Review of the documents
=========================

The next table holds the case that a reading of the documents against the
project's records found.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test
   * - W1
     - tt, mismatch. One of 30 samples ends at code 63 with 202 mV at out,
       while the documents said the trim removed every offset. Wake and
       power-down rows lacked their conditions.
     - minor
     - Documents corrected.
     - runs/chan_mismatch30.log
