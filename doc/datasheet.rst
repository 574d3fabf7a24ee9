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
load carries a six-bit binary trim string (step under 1.6% at typical and
about 1.9% at ss_hot, about -49% to +47% of the load). The trim covers about
3 sigma of the offset that the kit's npn13G2 area mismatch (14% in current,
one sigma) leaves between the two detectors, and a part beyond its range
ends at the end code with its offset left at out (section 4). The
same trim also cancels the common noise of the base bias at the output. A
two-stage differential-difference amplifier takes the replica output against
the detector output at high impedance and gains the difference by ten, so
the output rises with RF power from a rest level near vref (1.4 V). An
internal unity-gain buffer drives the feedback divider from vref, so no
current is drawn from the bias generator's vref tap. The first stage of the
amplifier and of its buffer is a folded cascode into an nMOS mirror that
drives an nMOS output stage, so the compensation capacitor lies between nodes
referred to ground and ripple on the 3.3 V rail is rejected at out - vref
(rows supply_rejection_1khz and supply_rejection_1mhz). The amplifier's
folds are resistors, which add no flicker noise, and its input noise is held
under 100 nV/rtHz at 1 kHz (row amplifier_input_noise).

The detector, replica, bias generator and switches form radiometer_core,
the drawn cell (178.0 um by 362.6 um). Its layout is written by a short Magic
script from the kit's generators, through the placement procedures that it
shares with the D-band core (layout/core_placement.tcl), with the two loads interleaved ABBA with
dummies, the cascodes interleaved, the two collector shorts each split into
halves and interleaved ABBA, and the 1:8 pair in common centroid between
dummy npn13G2. The two Q1 sit side by side, mirrored, between dummy
npn13G2. Q1 is one single-emitter device a side, because splitting it in two
for a common centroid would double its input capacitance and retune the
match, while the gradient over the 6 um between them is far below the kit's
random 10% area spread of every npn13G2, which the replica trim takes out
within its range.
The lumped match stays outside the cell and lands on RF pins along its
bottom edge, where vb_rf has an RF bypass of its own. The amplifier and
level shifters are schematics.

The channel powers down between frames. A SystemVerilog sequencer on the
1.2 V logic supply raises bias, holds precharge for 20 clock cycles (2 us at
10 MHz), releases it and asserts ready. Level shifters with a power-down
default bring its outputs to the 3.3 V domain. The sequencer goes through the
kit's stock OpenROAD flow for sg13g2_stdcell (flow/).

A D-band variant (section 6) detects at 140 GHz with the same blocks around
a drawn core of its own, whose DC block and collector short are sized for
140 GHz, behind a lumped 140 GHz match.

A real-number SystemVerilog model of the channel (model/radiometer_model.sv)
lets a system designer simulate whole frames. It takes RF power in watts and
gives out in volts, with the responsivity, output noise, wake-up and supply
currents of the transistors at each corner.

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

The model (radiometer_model) has the ports of the channel that a system
model needs, listed in the following table. Its RF input is the available
power at rf_in, and its reals are in SI units.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - rf_in
     - input real
     - available RF power at the pin, W
   * - bias_en, precharge, trim[5:0]
     - input logic
     - as the channel's pins, from the sequencer
   * - out, vref
     - output real
     - baseband output and its reference, V
   * - i_vdd
     - output real
     - current drawn from the 3.3 V rail, A

Its parameters are listed in the next table. The model bench sets each of
them at every corner from a block run on the extracted core, and the defaults
are the design's nominal values.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run of the model bench
   * - CURRENT_RESPONSIVITY
     - change of Q1's mean current per watt available at rf_in, 94 GHz
     - det deck with match and load, 50 cycles of RF
   * - LOAD
     - drop at det_out per ampere of Q1's current
     - operating point of the same run
   * - GAIN
     - closed-loop gain from rep_out - det_out to out at 1 kHz
     - amp deck, the amplifier alone on the core
   * - NOISE_DENSITY
     - output noise density at 1 kHz, white in the model
     - .noise of the trimmed channel from 100 Hz to 10 kHz
   * - VREF, PRECHARGE_OFFSET
     - vref, and out - vref with the detectors precharged
     - wake deck, on the pins
   * - TRIM_STEP
     - change of rep_out - det_out for one code
     - wake deck, replica one code low
   * - WAKE_TAU
     - time constant of out after the precharge release
     - wake deck, fitted on the pin
   * - ACTIVE_CURRENT, POWERDOWN_CURRENT
     - 3.3 V current awake and between frames
     - wake deck, and a power-down deck with one wake
   * - INPUT_OFFSET, OFFSET_SIGMA, OFFSET_SEED
     - offset of rep_out - det_out at the mid code, fixed or seeded
     - none, set by the system bench
   * - NOISE_SEED, STEP
     - seed and update interval of out
     - none

3 Operation
===========

3.1 Wake and power-down
-----------------------

In power-down bias_en is low and precharge is high. Every static path on the
3.3 V rail is cut, vb, vcas and the amplifier output are clamped to ground,
and the level shifters hold the same state while vdd_logic is absent. On a
rising enable the sequencer leaves power-down, samples trim_in, raises
bias_en two clock cycles after the synchroniser, holds precharge for
PRECHARGE_CYCLES (20) cycles and releases it. While precharge is high the
detector and replica outputs are shorted, so the amplifier wakes at zero
differential input under its own feedback. On a falling enable it drops
ready, raises precharge and drops bias_en, one clock apart. An enable that
falls during the count ends the wake the same way.

ready rises SETTLE_CYCLES (24) clock cycles after the release, about 4.6 us
after the enable edge. In the wake bench, which runs with RF off (section 4),
out is then within 1% of its step from power-down (out_at_ready_pct) and
within the detector's band, 1% of the step that one trim code sets
(out_at_ready_band_pct), at every corner and crossing, so the channel can be
read as soon as ready is high. trim_in must be stable from two clock
cycles before enable rises until ready, because the sequencer samples it on
the third clock edge after enable rises. rst_n asserts at once and is
released through a two-flop reset synchroniser.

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

3.3 Model and frames
--------------------

The model's settled output follows the equations of the channel, with P the
available power at rf_in and c the trim code:

.. math::

   v_{diff} = V_{os} + \mathrm{TRIM\_STEP}\,(32 - c) + \mathrm{LOAD}\cdot\mathrm{CURRENT\_RESPONSIVITY}\cdot P

   out = \mathrm{VREF} + \mathrm{PRECHARGE\_OFFSET} + \mathrm{GAIN}\cdot v_{diff}

out relaxes to that value with the time constant WAKE_TAU. While precharge
is high it relaxes to VREF + PRECHARGE_OFFSET instead, and in power-down it
sits at the transistors' power-down level. The start-up swing of the
amplifier inside the precharge interval (section 4) is not modelled, because
out is not used before ready. White noise of NOISE_DENSITY is added at every
update, and the output is held within the rails.

The Dicke switching and the frame integration are a module of their own,
dicke_integrator (model/dicke_integrator.sv), which a system designer
instantiates beside the channel model. Its ports are listed in the next
table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - sample_clk
     - input
     - sample clock, period SAMPLE (1 us)
   * - frame_start
     - input
     - begins a frame at the next sample
   * - out
     - input, real
     - channel output in V
   * - responsivity
     - input, real
     - responsivity at the pins in V/W, from calibration
   * - antenna
     - output
     - high for the antenna, low for the matched reference load, toggled
       every half period of DICKE_FREQUENCY (1 kHz)
   * - busy, frame_done
     - output
     - a frame is running, or has ended
   * - temperature, mean_temperature
     - output, real
     - the last frame's scene estimate and the mean over frames in K
   * - frames, netd
     - output
     - frames so far and the spread of their estimates in K

The model bench frames a Dicke radiometer around the model. Every frame wakes
the channel, switches rf_in between the scene and a matched reference load at
1 kHz, and integrates out for 40 ms, the frame time of a 25 frame-a-second
imager. The demodulated difference, divided by the model's responsivity and
by k B, gives the scene temperature against the reference. The scene is at
310 K (a target at skin temperature) and the reference at 300 K (a load at
room temperature), and each input sample carries the radiometric fluctuation
of a thermal source in the bandwidth B. B is the integral of the detector's
responsivity from 88 to 100 GHz over its value at 94 GHz, from five det runs
of the model bench. The NETD is the spread of the estimate over 32 seeded
frames.

The NETD is compared with the Dicke radiometer equation, ΔT = 2 (T_A + T_N)
/ √(B τ) (Skou and Le Vine, *Microwave Radiometer Systems: Design and
Analysis*, second edition, chapter 10). A detector without RF gain adds its
post-detection noise rather than a noise temperature T_N, so the comparison
(netd_equation_k) takes the radiometric term for each input and adds the
detector's term in power:

.. math::

   \Delta T = \sqrt{\frac{2\,(T_A^2 + T_R^2)}{B\tau} + \frac{2\,\mathrm{NEP}^2}{(k B)^2\,\tau}}

The second term dominates by three orders of magnitude, because the NEP of a
detector without gain is far above k T √B.

4 Characteristics
=================

The channel was simulated as transistors at the four corners of the
specification: tt (3.3 V, 27 C), ss_hot (ss, 3.0 V, 85 C, wcs passives and
HBT), ss_cold (ss, 3.0 V, -20 C, wcs) and ff_cold (ff, 3.6 V, -20 C, bcs),
with the 1.2 V logic supply at 1.08 V at the slow corners and 1.32 V at the
fast one. Every bench that holds the core simulates its Magic extraction
(capacitance only) behind the estimated inductance and resistance of its RF
paths (core_wiring, section 5.1). The amplifier, the level shifters and the
logic sense are schematics with junction areas and estimated wire loads, and
the lumped match is outside the core. The model's figures come from the
model in Icarus with parameters from block runs on the extracted core, and
the logic bench's from the sequencer around the model.

The tables of this section are written by tools/results_tables.py from the
values of the whole sign-off run of the continuous-integration command
(``make test`` in .ci/run) that each table's title names. The Bench column
names each row's deck or command, and the Source column gives the view of
every block that the row's runs held, as the cells.spice file of each run
folder names it. signoff's own table prints "met on the schematic" for the
channel's rows because the amplifier and level shifters are schematics,
also where the core is extracted. The last table gives the wall and CPU time
of each configuration's run. The power-down rows (powerdown_current and
hbt_voltage_powerdown, and the D-band's) are taken at 85 C at both corners,
so their ff_cold figures are those of ff, 3.6 V and 85 C with bcs passives.

.. include:: results.rst

ready rises SETTLE_CYCLES clocks after precharge is released (t_ready_us in
the wake bench's table), and out's distance from its settled value at that
instant is out_at_ready_pct, within the 1% of the row ready_settled at every
corner. The detectors settle to 1% of one trim step at t_settle_us, and
out's distance at ready in percent of that step is out_at_ready_band_pct
(row ready_in_detector_band). While
the amplifier starts inside the precharge interval, out rises to about
1.2 V, where its folded cascode waits for the cascode bias and the mirror
node to charge, and it settles under feedback about a microsecond after the
release.

The wake bench runs with RF off and the replica one code low, so out
settles above vref by out_settled_mv, and the wake figures and rows
(wake_time, detector_settling, ready_settled and ready_in_detector_band,
and the D-band's dband_wake_time) hold under that condition. A larger
settled output, as -40 dBm at rf_in gives, takes longer to settle, so out is
read at ready. The wake sequence at tt is drawn in the next figure, from the
table that the wake bench wrote in the same run.

.. figure:: wake_tt.png

   Wake at tt: enable, precharge, ready, out and vref.

The untrimmed offset is reported as ten times rep_out - det_out at the mid
code, ahead of the gain, so a part that would rail still gives its value
(row channel_offset, a 3 sigma band over ten samples). The 30-sample record
(``make mismatch30``, runs/chan_mismatch30.log) gives the untrimmed offsets,
the trim codes and the residuals after the search at the output of every
sample. The six-bit trim covers about 3 sigma of the untrimmed offset. The
record of 2026-12-24 finds codes 18 to 63, with one sigma of 10.8 codes, and
residuals of -66.86 to +202.43 mV at out. A residual can exceed half of the
nominal step, because the step in volts grows with the replica's current. A
part whose offset lies beyond the range ends at the end code with its offset
left at out (202 mV in that record), and it still responds, with out resting
above vref. The range is one-sided in current, because the replica's load
must be R_L times I_det / I_rep. Its +47% makes up a replica current only
32% below the detector's, while its -49% makes up one 96% above it, so the
weak side ends first.

The trim step is 1.58% of the load at tt and 1.87% at ss_hot in the run of
this section (the model bench's trim_step_mv over q1_bias_current through
load_kohm). At ss_hot the trim switches' on-resistance exceeds the 160 ohm
that each segment allows for, so the carry from code 31 to 32, which turns
five switches on and one off, is wider than the other steps. The search still
finds the nearest code, and no row depends on the step.

At -38 dBm, 2 dB above the row's input, the output change stays within the
1 dB of the rows channel_compression and channel_compression_mismatch of the
small-signal transimpedance at every corner and in every sample. The amp
bench's out_linear_v gives how far above vref the slope gain stays within
1 dB of ten.

The whole sequenced channel at tt (main) wakes through the sequencer, and 12
us after the start, about 7 us after ready, the 50 ohm source gives a burst
of exactly 2350 cycles of 94 GHz (25 ns) at -40 dBm, with RF off after it.
Two sine sources in series cancel exactly after the burst, and a pilot
source cuts the time step to 0.1 ps at its first cycle. The baseband is
linear at this level, so the area of out - vref over the burst and the 8 us
after it, less its value before the burst, divided by the burst's energy
(100 nW times 25 ns) is the settled channel responsivity (row
channel_responsivity_typical, tools/burst_area.py). It agrees with chan's
figure at tt within 1%, and main takes about 6 minutes of CPU time on one
core. The shortest benches at four
crossings outside the corner set (``make crossings``, runs/crossings.log)
are recorded with their figures and row verdicts, including Q1's current,
which the core's own row judges there.

The NEP is the output noise at 1 kHz over the channel responsivity of the
same run. The amplifier's devices in the same noise listing, summed and
referred to its input by its closed-loop gain from det_out - rep_out to out
in the same run, give the amplifier's input noise at the channel's own bias
and common mode (amp_inoise_nv, row amplifier_input_noise), and amp_share
is their share of the output noise power. The amp bench gives the
closed-loop gain at rest and with det_out and rep_out moved down and up by
three sigma of Q1's area spread, 30% of Q1's current through the loads
(rows amplifier_gain_low_input and amplifier_gain_high_input). The rhigh loads of detector and replica give the share
rl_flicker_share of the output noise power. The output noise of the trimmed
channel around 1 kHz is drawn in the next figure, from the noise runs of the
model bench.

.. figure:: output_noise.png

   Output noise density of the trimmed channel at the four corners.

Ripple on the 3.3 V rail reaches out - vref as the supply bench reads it at
1 kHz and 1 MHz, on the trimmed channel with the 2 pF load (rows
supply_rejection_1khz and supply_rejection_1mhz). The core's detector and
replica loads carry the ripple to both amplifier inputs alike, so the rows
measure the amplifier's rejection of its own supply and of the common mode
together.

The detector's responsivity over the band and the input reflection are drawn
in the next two figures, from the band runs of the model bench and the s11
bench of the same run.

.. figure:: responsivity_band.png

   Detector responsivity from 88 to 100 GHz at -40 dBm.

.. figure:: s11_band.png

   S11 from 88 to 100 GHz.

4.1 Model
---------

The model's responsivity at its pins agrees with the whole channel on
transistors within the limit of the specification (0.5 dB) at every corner
(model_agreement). The model bench prints the signed error (err_signed_db)
and both responsivities, which are drawn in the next figure, and the table
of the model bench's figures above gives its parameters at each corner. The two sides share no run, because the model's responsivity is
the product of three block figures (Q1's current responsivity and the load
from det, the gain from amp) and the transistors' is the change of Q1's
current in the whole channel times the channel's transimpedance.

.. figure:: model_agreement.png

   Channel responsivity of the model and of the transistors at 94 GHz.

The model's NETD over 32 seeded frames of 40 ms (model_netd) and the Dicke
radiometer equation with the same parameters (netd_equation_k) are both in
the table of the model bench's figures. They differ by the spread that 32
frames leave on an estimated standard deviation (about 13%), because the
seeded noise is a finite draw. The detector's NEP sets both, and the
radiometric term is about 0.03 K. The bandwidth B of the band runs
(bandwidth_ghz) is a little under the 12 GHz of the band, because the
responsivity falls toward 100 GHz (previous figures).

The model assumes a white output noise at its 1 kHz density, whereas the
demodulator also sees the odd harmonics of 1 kHz, where the density is 8 to
10% lower (tt). With the weights of a square wave the density that the
demodulator sees is about 2% below the model's. The model takes the trim as
linear in the code, and it leaves out the amplifier's start-up swing inside
the precharge interval, the output's own bandwidth beyond WAKE_TAU, and
compression above -38 dBm.

4.2 Sequencer
-------------

The logic bench runs the sequencer around seven noiseless channel models: a
nominal one, four with seeded offsets of 141 mV spread, and two beyond the
trim range. It checks the order of the outputs and the precharge count at
every clock, that ready rises SETTLE_CYCLES clocks after the release and
that out lies within 1% of its wake step when ready rises, with RF off and
at -40 dBm, that a trim_in moved outside, at the edges of and inside its
window gives a code that was stable there, that the trim search through power-down and wake
ends at the code that each model's own offset gives (within half a step at
the output), that a part beyond the range ends at the end code and is
reported so, that enable toggled during the count and during power-down
leaves the state that its last level asks for, and that no output is
unknown after reset.

The stock flow places and routes the sequencer on a die of about 109 um by
109 um at 30% utilisation, with the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty, a 5% derate and port budgets of 20 ns on the 10 MHz
clock. Its slack and routing figures are in the results table.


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
       two fingers, C_c 600 fF in two halves, C_in 170 fF, and detector_load:
       2 um wide rhigh in a fixed 50.1 kohm part and six binary trim
       segments of 1.53 kohm per step, each shorted by an sg13_hv_pmos of
       40 um by 0.45 um in four fingers
   * - detector_load
     - the detector's and replica's load string and trim switches, shared
       with the D-band detector
   * - input_match
     - shunt L0 32.9 pH with a 7.87 um square cap_cmim at rf_in, series L1
       307.6 pH, shunt L2 496.8 pH to vb_rf, every inductor with the series
       resistance of Q 15 at 94 GHz (lumped, outside the drawn core, fitted
       on the extracted core behind core_wiring)
   * - core_wiring
     - inductance and resistance of the drawn core's RF paths, in series at
       its rf, base_rf, vb_rf and det_emitter pins (section 5.1)
   * - bias_generator
     - Delta-Vbe pair of 1 and 8 npn13G2 with an 11.1 kohm rppd, 5 uA a
       branch, self-biased sg13_hv cascodes on both collectors, PMOS mirrors
       of 8 um by 4 um degenerated by 77 kohm of rppd, vb from one npn13G2
       diode at 10 uA, vcas from a scaled copy of the cascode, vref near
       1.4 V, 10 uA into iamp, start-up inverter that senses vcas
   * - switches
     - vb and vcas clamps on en_b, precharge transmission gate of 2 um by
       0.5 um between det_out and rep_out
   * - difference_amp
     - nMOS signal pair of 35.4 um by 18 um and feedback pair of 58 um by
       29 um (W/L 2), both tails cascoded from one bias, folds of 105 kohm
       of rppd a side set by a replica fold, PMOS cascodes of 24 um by 8 um
       in n-wells of their own, nMOS mirror of 4 um by 56 um at 1.5 uA,
       nMOS drive of 8 um by 8 um with four PMOS source units, Miller
       compensation of 0.67 pF with a 206 kohm nulling resistor, vref
       buffer folded through PMOS sources with 1.0 pF, feedback divider of
       ten 6 um wide rhigh units of about 14 kohm (nine to one), clamps on
       en_b and en for every bias node and the output
   * - level_shifter
     - lv input inverter on vdd_logic, sg13_hv cross-coupled latch with 6 um
       pull-downs, weak 0.5 um by 10 um default pull-down, reset nMOS of
       1 um by 0.45 um, output inverters that keep large loads off the latch
   * - logic_sense
     - pull-up of 0.5 um by 20 um on en_b, sense nMOS of 2 um by 0.45 um on
       vdd_logic, clear nMOS on en_b
   * - channel_controls
     - the eight level shifters, the precharge inverter and the logic sense
       of a channel, with their estimated wire loads, shared with the
       D-band channel
   * - sequencer
     - two-flop synchroniser, six-state machine, five-bit precharge count,
       registered outputs, 85 cells of sg13g2_stdcell after the stock flow
       (22 flip-flops, the state one-hot)
   * - radiometer_model
     - first-order real-number model of the channel, with seeded output
       noise and mismatch offset

The drawn core is shown in the next figure, written by tools/plot_layout.py
(``make layout-plot``) from the GDS of ``make layout``. From the bottom, its
rows hold the RF bay with the match's pins, the vb_rf RF bypass, C_in, the
Q1 pair between dummies with the cascodes and the collector shorts
interleaved ABBA, then the detector's trim switches, the two loads
interleaved ABBA, the replica's trim switches, the bias generator's npn row
with the 1:8 pair between dummies, its nMOS and PMOS rows, and at the top the
rppd resistors (mirror degeneration, the PTAT core, nx and vref) and the
4 pF vb bypass.

.. figure:: radiometer_core_layout.png

   radiometer_core as drawn, 178.0 um by 362.6 um.

The core's area budget and the drawn area are compared in the next table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Planned
     - Drawn
     - Reason
   * - Core area
     - 0.03 mm2
     - 0.065 mm2
     - Set by the 4 pF vb bypass (52 um square of cap_cmim), the 1 pF RF
       bypass of vb_rf at its pin and the six trim switches of 40 um a
       side, whose on-resistance each 1.5 kohm trim segment must allow for,
       which the plan's estimate left out

5.1 RF paths of the drawn core
------------------------------

The match lands on five pins along the core's bottom edge, from left to
right vss (Metal5) and vb_rf (TopMetal1) on the plates of a 1 pF cap_cmim,
rf (Metal5) on C_in's bottom plate, base_rf (Metal2) under Q1's base, and
det_emitter (Metal2) under its emitter. The choke's RF current therefore
turns round in the 1 pF within 8 um of the pins, and the 4 pF behind it
only holds vb at low frequency. C_in's top plate reaches Q1's base by a
Metal2 strap through arrays of cuts, and the emitter runs on Metal2 with no
cut. The other pins are on Metal3. The layout script writes the core's LEF
(build/gds/radiometer_core.lef) from Magic, with every port a pin on its
own net's metal and all other metal an obstruction, and the core's sign-off
checks it against the layout.

Magic extracts capacitance only, so the inductance of each RF path is
estimated from its drawn length l, width w and thickness t as a straight
bar, L = (mu0 l / 2 pi)(ln(2 l / (w + t)) + 0.5), and its resistance from
the kit's sheet resistance and via cuts. ip/core_wiring.spice puts each
path in series at the core's pins, beside the match, in every bench. The
paths are listed in the next table, with Q taken at 94 GHz.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn segments
     - L
     - R
     - Q
   * - rf to Q1's base through C_in
     - Metal5 tab 8.3 um by 2 um, TopMetal1 tab 2.6 um by 3 um, cut
       arrays to Metal2, Metal2 strap 15.8 um by 2 um, two Metal2 risers
       3.1 um by 0.4 um, six Via1 cuts on the base bar
     - 14.7 pH
     - 4.9 ohm
     - 1.8
   * - base_rf to the strap
     - Metal2 tab 5.7 um by 1.6 um
     - 2.5 pH
     - 0.31 ohm
     - 4.7
   * - vb_rf through the 1 pF to vss
     - TopMetal1 tab 8.3 um by 4 um, Metal5 tab 8.3 um by 4 um
     - 5.5 pH
     - 0.30 ohm
     - 10.8
   * - Q1's emitter to det_emitter
     - Metal2 3.6 um by 1 um and 11.0 um by 1 um
     - 8.5 pH
     - 1.3 ohm
     - 3.9

C_in is in series, so the paths on both of its sides are added at the rf
pin. The collector short's path (about 25 um of 0.4 um Metal2 and 50 to
85 um of 0.4 um Metal3 to its halves) lies inside the core and is not in
core_wiring. 100 pH in series with each half lowered the detector at tt
from 445.5 to 425.3 kV/W in one det run at tt on the extracted core,
outside the sign-off.

6 D-band variant
================

The D-band channel (dband_channel) detects at 140 GHz, in the atmospheric
window there, with a band of 130 to 150 GHz. It is the W-band channel with
its detector and replica retuned: Q1 near 10 uA, the cascode and the
100 kOhm load are kept, and only the DC block, the collector short and the
lumped match change. The bias generator, switches, amplifier, level
shifters, logic sense and sequencer are those of the W-band channel, and its
pins are those of section 2 with rf_in at 140 GHz. The detector, replica,
bias generator and switches form dband_core, a drawn cell of its own.

6.1 Blocks
----------

The blocks that differ from the W-band channel's are listed in the next
table. A hand model of Q1's input at 140 GHz set the first sizes, and the
match was then fitted on the extracted core at the four corners.

.. list-table::
   :header-rows: 1

   * - Block
     - Main devices and values
   * - dband_detector
     - the W-band detector's Q1, cascode and load (detector_load), C_in
       150 fF (10 um square), collector short 300 fF in two halves of
       9.97 um by 10 um
   * - dband_match
     - shunt L0 46.0 pH with a 4.2 um square cap_cmim at rf_in, series L1
       157.1 pH, shunt L2 177.1 pH to vb_rf, every inductor with the series
       resistance of Q 15 at 140 GHz (lumped, outside the drawn core)
   * - dband_wiring
     - the RF paths of the drawn dband_core, in series at its pins
   * - dband_core
     - dband_detector and its replica, the W-band bias generator, switches
       and bypasses, drawn by the same layout procedures as radiometer_core
       (176.7 um by 362.6 um)
   * - dband_channel
     - dband_match, dband_wiring, dband_core, difference_amp and
       channel_controls (level shifters and logic sense)

Q1's input at 140 GHz is about 89 - j295 ohm, and with all the available
power in it Q1 would give 6.6 A/W against 14.7 A/W at 94 GHz. Behind the
match of Q 15 and the extracted 7 fF at base_rf and 5 fF at rf, the hand
model gives 2.8 A/W at typical, and the drawn core reads 2.7 A/W (det).

The drawn core is shown in the next figure. Its rows are those of
radiometer_core (section 5), from one shared placement script
(layout/core_placement.tcl) with the smaller C_in and collector-short halves
in the input row. Every RF path has the drawn length of the W-band core's,
so dband_wiring holds the inductances of core_wiring, with TopMetal1's
resistance and the Q taken at 140 GHz: rf to Q1's base through C_in
14.7 pH and 4.9 ohm (Q 2.6), base_rf 2.5 pH and 0.31 ohm (Q 7.0), vb_rf
through the 1 pF to vss 5.5 pH and 0.33 ohm (Q 14.8), and Q1's emitter
8.5 pH and 1.3 ohm (Q 5.8).

.. figure:: dband_core_layout.png

   dband_core as drawn, 176.7 um by 362.6 um.

6.2 Characteristics
-------------------

The D-band's rows are the project's own, in signoff/dband.toml, set to beat
the reference document's measured D-band detector (132 kV/W and
4.2 pW/rtHz) at every corner on the extracted dband_core. Wake time,
power-down current, active power, phase margin and the HBT voltages hold the
W-band channel's limits on dband_channel. Their results are in the
dband.toml table of section 4, with the wake rows taken with RF off and the
power-down rows at 85 C as section 4 says, and the drawn core's own row
(Q1's current) in the dband_core.toml table.

The D-band's det and chan benches, and the model bench's band runs, average
50 cycles of 140 GHz after the settling time, with the time step scaled from
the W-band's to keep the same points a cycle.
The channel's responsivity is the change of Q1's current from a 50-cycle
transient on the whole channel after the trim search, times the channel's
transimpedance at 1 kHz (chan), at every corner and in ten mismatch samples
at typical. The model bench (``tools/model_bench.py dband``) feeds the same
model with D-band block runs, its band points at 130, 135, 140, 145 and
150 GHz and its centre at 140 GHz. Its noise, operating-point and power-down
runs are the W-band's decks with the D-band channel included in place of the
W-band's. The planted fault of the configuration leaves the match's shunt
choke at its W-band value, and dband_input_match catches it at every
corner.

The detector's responsivity over the band and the input reflection are drawn
in the next two figures, from the band runs of the D-band model bench and the
s11 bench of the same run.

.. figure:: dband_responsivity_band.png

   D-band detector responsivity from 130 to 150 GHz at -40 dBm.

.. figure:: dband_s11_band.png

   D-band S11 from 130 to 150 GHz.

The detector's response falls with frequency above 135 GHz, as Q1's current
responsivity does, and at ss_hot it lies under the 132 kV/W of the row above
about 147 GHz (121 kV/W at 150 GHz in the band runs of the same run). The
rows judge 140 GHz only, and the model takes the whole band's response into
its noise bandwidth.

The sequenced D-band channel is read as main is read, from a burst of
exactly 3500 cycles of 140 GHz (25 ns) at -40 dBm, 12 us after the start,
by the area of out - vref over the burst's energy (``make dband-main``).
No row reads it, so it is not part of the sign-off run, and each run is
recorded in runs/dband_main.log with its figure and time, a failure too.
The run recorded there read 2.690 MV/W at tt, 1% under chan's 2.719 MV/W
at tt, in 536 s of wall time on one core, and the rectified current of the
burst's first nanosecond was 86% of that of its last five.

7 Open items
============

Every row of the specification and every row of the project's own is met in
the run of section 4, the D-band's too. The open items are the later blocks
of the plan that are not built yet: the four-pixel column (its pixel core,
shared bias generator and column), and the drawn amplifier and level
shifters. The plan's trim range of 4.5 sigma and largest step of 1.6% at
every corner, its input match with the wiring at 0.5 and 2 times the
estimate, its collector shorts beside each Q1 and its CI time of 50 times
det at tt are not met yet either. Each stands in signoff/pending with its
reason, and CI prints that list after the runs.

The model's Dicke integrator takes its first sample after each switch while
the output still carries about 14% of the Dicke step, which gives a
temperature gain error of about 0.07%. It is below every row's resolution
and is left as it is.
