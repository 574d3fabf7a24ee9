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
the drawn cell (164.5 um by 379.9 um). Its layout is written by one Magic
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
fast one. Every figure comes from the schematic netlists with junction areas
and estimated wire loads. No block is drawn yet, so no figure comes from an
extracted layout, and none from the model, which is not built yet. The
figures of the next table were printed by the whole sign-off run of the
continuous-integration command (``make test``) on 2026-12-22, and are
repeated in ``build/signoff/babyradiometer/spec/table.md`` by every run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
   * - Detector responsivity (det)
     - at least 100, 300 at tt (stretch)
     - 607.5
     - 350.9
     - 545.3
     - 991.0
     - kV/W
   * - Channel responsivity (chan)
     - at least 1
     - 5.98
     - 3.41
     - 5.34
     - 9.79
     - MV/W
   * - Channel responsivity, ten mismatch samples at tt (chan)
     - at least 1 in every sample
     - 4.71 to 7.27
     -
     -
     -
     - MV/W
   * - Channel NEP at 1 kHz (nep)
     - at most 5
     - 0.518
     - 1.040
     - 0.600
     - 0.267
     - pW/rtHz
   * - Worst S11 from 88 to 100 GHz (s11)
     - at most -8
     - -13.70
     - -11.94
     - -12.16
     - -11.85
     - dB
   * - Wake time to 1% (wake)
     - at most 5
     - 3.64
     - 3.87
     - 4.58
     - 3.38
     - us
   * - Active power, both rails (wake)
     - at most 1 at tt
     - 0.314
     - 0.313
     - 0.171
     - 0.343
     - mW
   * - Power-down current at 85 C, 3.3 V rail (pd)
     - at most 200
     -
     - 0.41
     -
     - 3.50
     - nA
   * - Amplifier phase margin, 2 pF load (amp)
     - at least 55
     - 69.0
     - 71.7
     - 71.1
     - 66.2
     - deg
   * - Bias start-up to 1% (startup)
     - at most 5
     - 0.38
     - 0.48
     - 0.70
     - 0.38
     - us
   * - Closed-loop gain (amp)
     - 9.9 to 10.1
     - 10.001
     - 9.910
     - 10.021
     - 10.070
     -
   * - vref buffer phase margin (amp)
     - at least 55
     - 77.5
     - 80.4
     - 76.5
     - 75.3
     - deg
   * - Largest HBT voltage, awake (wake)
     - at most 1.5
     - 1.10
     - 1.05
     - 1.10
     - 1.16
     - V
   * - Largest HBT voltage, power-down at 85 C (pd)
     - at most 1.5
     -
     - 1.05
     -
     - 1.07
     - V

The wake sequence at tt is drawn in the next figure, from the table that the
wake bench wrote in ``signoff sim signoff/babyradiometer.toml wake --corner
tt`` on 2026-12-22. The plot is generated by tools/plot_wake.py (``make
plots``). The replica runs one code low, so out settles about 157 mV above
vref, 3.64 us after the enable edge.

.. figure:: wake_tt.png

   Wake at tt: enable, precharge, out and vref.

The untrimmed output offset against vref over the ten mismatch samples at
tt ranges from -1.40 V to +1.87 V, as the kit's npn13G2 mismatch predicts,
and the trim search brings every sample to within 55 mV of vref at the
output, less than half of one step (about 150 mV at the output). At the
corners, with no mismatch, the offset is 8 to 13 mV and the search keeps the
mid code. The whole sequenced channel at tt (main) wakes through the sequencer, ready
rises at 3.33 us, and a 0.3 us RF step then raises out by 194 mV, a lower
bound of 1.94 MV/W against the 5.98 MV/W of chan (``signoff sim
signoff/babyradiometer.toml main --corner tt``, 2026-12-22, 1465 s). The
detector output pole (100 kohm against the amplifier's large input pair)
and the amplifier's closed-loop bandwidth leave about a third of the
settled change at the end of the window. Thirty mismatch samples of chan at
tt (``make mismatch30``, runs/chan_mismatch30.log) gave 4.71 to 7.72 MV/W.
The shortest benches at four crossings outside the corner set (``make
crossings``, runs/crossings.log) met every row of the specification. The
project's own gain row was missed there (9.871 to 10.124) and is listed.

The NEP at tt is 0.52 pW/rtHz with an output noise of 3.1 uV/rtHz at 1 kHz.
The rhigh loads of detector and replica give 16% of the output noise power
(rl_flicker_share), and the replica trim cancels the common noise of vb.
vb itself carries 13.6 nV/rtHz at 1 kHz at tt, above the 5 nV of the noise
budget, which the trim and the NEP margin absorb.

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

   radiometer_core as drawn, 164.5 um by 379.9 um.

6 Open items
============

The items that are not built yet are listed in signoff/pending, which the
continuous-integration command prints. They are the real-number model with
its bench and NETD (and with it model_agreement and the divider fault's
effect on the model), and the sequencer's pass through the stock flow with
its slack and routing rows.
