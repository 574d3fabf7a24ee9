.. ----------------------------------------------------------------------
.. datasheet.rst
.. Datasheet of the babyradiometer channel
.. ----------------------------------------------------------------------

=========================
babyradiometer datasheet
=========================

1 Description
=============

babyradiometer is a 94 GHz direct-detection channel for one pixel of a
passive millimetre-wave imager on IHP SG13G2. An npn13G2 (Q1, one emitter
of 0.96 um by 0.12 um) is biased at about 10 uA, far below the current of
peak fT, and acts as a square-law detector. An sg13_hv cascode holds its
collector near 0.9 V, so the 100 kOhm rhigh load on the 3.3 V rail neither
saturates Q1 nor puts more than 1.5 V across any HBT. A cap_cmim at the
collector shorts the fundamental. The available RF power therefore appears
as a change of Q1's mean collector current, and as a voltage across the load.

An identical replica detector without RF drive sets the DC reference. Its
load carries a six-bit binary trim string (step under 1.6%, about -49% to
+47% of the load), which removes the offset that the kit's npn13G2 area
mismatch (14% in current, one sigma) leaves between the two detectors. The
same trim also cancels the common noise of the base bias at the output. A
two-stage differential-difference amplifier takes the replica output against
the detector output at high impedance and gains the difference by ten, so
the output rises with RF power from a rest level near vref (1.4 V). An
internal unity-gain buffer drives the feedback divider from vref, so no
current is drawn from the bias generator's vref tap.

The detector, replica, bias generator and switches form radiometer_core,
the drawn cell (164.5 um by 379.6 um). Its layout is written by one Magic
script from the kit's generators, with the two loads interleaved ABBA with
dummies, the two Q1 side by side between dummy npn13G2, the cascodes
interleaved and the 1:8 pair in common centroid. The lumped match stays
outside the cell, and the amplifier and level shifters are schematics.

The channel powers down between frames. A SystemVerilog sequencer on the
1.2 V logic supply raises bias, holds precharge for 20 clock cycles (2 us at
10 MHz), releases it and asserts ready. Level shifters with a power-down
default bring its outputs to the 3.3 V domain.

2 Pins
======

The channel (radiometer_channel) has the pins listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - rf_in
     - input
     - RF
     - 94 GHz input, 50 ohm, through the lumped match (not drawn)
   * - bias_en
     - input
     - 1.2 V logic
     - bias enable from the sequencer, high while awake
   * - precharge
     - input
     - 1.2 V logic
     - precharge from the sequencer, high in power-down and during wake
   * - trim0 to trim5
     - input
     - 1.2 V logic
     - replica trim code, mid code 32
   * - out
     - output
     - 3.3 V analog
     - baseband output, rest near vref, 2 pF ADC load
   * - vref
     - output
     - 3.3 V analog
     - reference level of out for the ADC, about 135 kohm, no load
   * - det_out, rep_out
     - output
     - 3.3 V analog
     - detector and replica outputs, test pins
   * - det_emitter
     - return
     - ground
     - emitter of Q1, tied to vss at the pad, where Q1's current can be
       measured
   * - vdd
     - supply
     -
     - 3.0 to 3.6 V
   * - vdd_logic
     - supply
     -
     - 1.08 to 1.32 V
   * - vss
     - supply
     -
     - ground

The sequencer (rtl/sequencer.sv) has the ports listed in the next table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - bench or system clock, 10 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, to power-down
   * - enable
     - input
     - asynchronous wake request, synchronised by two flip-flops
   * - trim_in[5:0]
     - input
     - trim code, sampled when the channel leaves power-down
   * - bias_en, precharge, ready
     - output
     - sequence outputs, registered
   * - trim[5:0]
     - output
     - held trim code, zero in power-down

3 Operation
===========

3.1 Wake and power-down
-----------------------

In power-down bias_en is low and precharge is high. Every static path on the
3.3 V rail is cut, vb, vcas and the amplifier output are clamped to ground,
and the level shifters hold the same state while vdd_logic is absent. On a
rising enable the sequencer samples trim_in, raises bias_en two clock cycles
after the synchroniser, holds precharge for PRECHARGE_CYCLES (20) cycles,
releases it and asserts ready one cycle later. While precharge is high the
detector and replica outputs are shorted, so the amplifier wakes at zero
differential input under its own feedback. On a falling enable it drops
ready, raises precharge and drops bias_en, one clock apart. An enable that
falls during the count ends the wake the same way.

ready marks the release of precharge, not a settled output. out settles to
1% of its step from power-down (the wake time) and the detectors settle to
1% of one trim step (the settling time) later than ready, by the amounts
that section 4 lists for each corner (out_after_ready_us of the wake bench).
A system that reads the channel at ready must wait that long first.

If vdd_logic is lost while the channel is awake, a sense on the 3.3 V rail
resets every level shifter to its power-down state once vdd_logic falls
below about 0.65 V. The sense is supplied only while the channel is awake,
so it draws nothing in power-down.

3.2 Trim search
---------------

The trim code is held from one wake to the next power-down, so the search is
made of wakes. Each step powers the channel down, writes the trial code to
trim_in, wakes the channel with RF off, waits for the output to settle and
compares out with vref. A bit is kept while out stays above vref. Six steps
find the code, and the nearer of that code and the next one up is kept. The
logic bench runs this search through the sequencer, and the chan and nep
benches run the same binary search on the awake channel by operating points.

4 Characteristics
=================

The channel was simulated as transistors at the four corners of the
specification: tt (3.3 V, 27 C), ss_hot (ss, 3.0 V, 85 C, wcs passives and
HBT), ss_cold (ss, 3.0 V, -20 C, wcs) and ff_cold (ff, 3.6 V, -20 C, bcs),
with the 1.2 V logic supply at 1.08 V at the slow corners and 1.32 V at the
fast one. Every bench that holds the core simulates its Magic extraction
(capacitance only). The amplifier, the level shifters and the logic sense
are schematics with junction areas and estimated wire loads, and the lumped
match is outside the core. No figure comes from the real-number model, which
is not built yet. The figures below come from the whole sign-off run of the
continuous-integration command (``make test`` in .ci/run) on a clean clone
of 8c4a555 on 2026-12-23, which took 37 minutes on 8 cores and ended in
SIGNOFF PASS for the core and SIGNOFF OPEN for the channel.

The tables of this section are written by tools/results_tables.py from the
values of that run. The Core column says whether the bench's run folders
held the extracted core.

.. include:: results.rst

ready rises 2.33 us after the enable edge at every corner, one clock after
precharge is released. out is within 1% of its step from power-down 0.43 us
(ff_cold) to 0.79 us (ss_hot) after ready (out_after_ready_us), and the
detectors settle to 1% of one trim step 3.2 to 3.9 us after the enable edge
(t_settle_us). While the amplifier starts inside the precharge interval, out
swings up to 3.1 V for about 0.3 us (tt) before it settles under feedback.

The wake sequence at tt is drawn in the next figure, from the table that the
wake bench wrote in ``signoff sim signoff/babyradiometer.toml wake --corner
tt`` (``make plots``) on 2026-12-23. The replica runs one code low, so out
settles about 163 mV above vref.

.. figure:: wake_tt.png

   Wake at tt: enable, precharge, ready, out and vref.

The untrimmed offset is reported as ten times rep_out - det_out at the mid
code, ahead of the gain, so a part that would rail still gives its value.
Over the ten samples of the run its 3 sigma band is -5.47 V to +5.69 V. The
30-sample record (``make mismatch30``, runs/chan_mismatch30.log, 2026-12-23)
gives untrimmed offsets of -3.24 V to +2.13 V, trim codes of 11 to 47, and
residuals after the search of -93 mV to +76 mV at the output. The -93 mV
sample (code 25) is within half of its own step (191 mV), because the step
in volts grows with the replica's current. The same record gives 3.96 to
7.00 MV/W.

At -38 dBm, 2 dB above the row's input, the output change stays within
0.01 dB of the small-signal transimpedance at every corner and in every
sample (channel_compression). On the amp bench the slope gain stays within
1 dB of ten up to 1.48 V (ss_hot) to 2.22 V (ff_cold) above vref, about
50 mV short of the rail at each supply.

The whole sequenced channel at tt (main) wakes through the sequencer, ready
rises at 3.33 us, and a 0.18 us RF step then raises out by 121 mV, a lower
bound of 1.21 MV/W against the 5.09 MV/W of chan. main took 32.7 minutes of
the run, and its RF window was cut from 0.3 us because each nanosecond of RF
costs about 10 s of CPU time on the extracted core. The shortest benches at four crossings outside the corner set
(``make crossings``, runs/crossings.log, 2026-12-23) met every row. There,
det gives 486 kV/W or more, S11 -11.08 dB or less, the phase margin 76.7 deg
or more, the gain 9.945 to 10.053, the wake 3.09 us and the detector
settling 3.89 us at most.

The NEP at tt is 0.63 pW/rtHz with an output noise of 3.2 uV/rtHz at 1 kHz,
and 1.20 pW/rtHz at ss_hot. The rhigh loads of detector and replica give 10
to 16% of the output noise power (rl_flicker_share).

5 Blocks
========

Each block is one subcircuit in ip/. The main devices and values of each are
listed in the following table, with the reasons for each size beside the
device in the source.

.. list-table::
   :header-rows: 1

   * - Block
     - Main devices and values
   * - detector
     - Q1 npn13G2 (Nx 1) at 10 uA, cascode sg13_hv_nmos 10 um by 0.5 um in
       two fingers, C_c 600 fF, C_in 170 fF, load of 2 um wide rhigh: a fixed
       50.1 kohm part and six binary trim segments of 1.53 kohm per step,
       each shorted by an sg13_hv_pmos of 40 um by 0.45 um in four fingers
   * - input_match
     - shunt L0 34 pH with a 7.87 um square cap_cmim at rf_in, series L1
       336 pH, shunt L2 551 pH to vb_rf, every inductor with the series
       resistance of Q 15 at 94 GHz (lumped, outside the drawn core, fitted
       on the extracted core)
   * - bias_generator
     - Delta-Vbe pair of 1 and 8 npn13G2 with an 11 kohm rhigh, 5 uA a
       branch, self-biased sg13_hv cascodes on both collectors, PMOS mirrors
       of 8 um by 4 um degenerated by 77 kohm of rppd, vb from one npn13G2
       diode at 10 uA, vcas from a scaled copy of the cascode, vref near
       1.4 V, 10 uA into iamp, start-up inverter that senses vcas
   * - switches
     - vb and vcas clamps on en_b, precharge transmission gate of 2 um by
       0.5 um between det_out and rep_out
   * - difference_amp
     - nMOS input pairs of 24 um by 24 um, PMOS mirror of 14 um by 16 um,
       PMOS output stage of 40 um by 1 um, Miller compensation of 0.44 pF
       with a 208 kohm nulling resistor, signal-tail cascode on the buffered
       reference, vref buffer with three sink units and 0.73 pF, feedback
       divider of ten 4 um wide rhigh units (nine to one), output clamp on
       en_b
   * - level_shifter
     - lv input inverter on vdd_logic, sg13_hv cross-coupled latch with 6 um
       pull-downs, weak 0.5 um by 10 um default pull-down, reset nMOS of
       1 um by 0.45 um, output inverters that keep large loads off the latch
   * - logic_sense
     - pull-up of 0.5 um by 20 um on en_b, sense nMOS of 2 um by 0.45 um on
       vdd_logic, clear nMOS on en_b
   * - sequencer
     - two-flop synchroniser, six-state machine, five-bit precharge count,
       registered outputs

The drawn core is shown in the next figure, written by tools/plot_layout.py
(``make layout-plot``) from the GDS of ``make layout``. From the bottom, its
rows hold the detector's trim switches, the two loads interleaved ABBA, the
replica's trim switches, the Q1 pair with the cascodes and capacitors, the
bias generator's npn row with the 1:8 pair, its nMOS and PMOS rows, and at
the top the rppd resistors and the 4 pF vb bypass.

.. figure:: radiometer_core_layout.png

   radiometer_core as drawn, 164.5 um by 379.6 um.

6 Open items
============

The items that are not built yet are listed in signoff/pending, which the
continuous-integration command prints. They are the real-number model with
its bench and NETD (and with it model_agreement and the divider fault's
effect on the model), and the sequencer's pass through the stock flow with
its slack and routing rows.
