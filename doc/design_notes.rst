.. ----------------------------------------------------------------------
.. design_notes.rst
.. Design failures met and how they were mended
.. ----------------------------------------------------------------------

===========================
babyradiometer design notes
===========================

Each note records a failure that a bench or a test showed while the channel
was built, with its cause and the fix that is now in the sources.

1 Benches and measurement
=========================

1.1 Trim search lost its code between operating points
-------------------------------------------------------

The known-answer test of the trim search returned 21 where 22 was nearer to
balance. Each ``op`` opens a new plot, and a vector made with ``let`` before
it is no longer visible after it, so the refinement step read a stale code.
Every code of the search is now held in a control variable.

1.2 Measures read zero after a parameter change
-----------------------------------------------

With the search written as ``alterparam trim_code`` followed by ``reset``,
every later ``meas`` of the transient reported a window ending at 0 s and a
value of 0, and signoff refused the run. The search now alters the six trim
sources directly and never resets the circuit.

1.3 Noise analysis ran nothing
------------------------------

The nep deck saves a few vectors for its transient. While that save list
was set, ``noise`` stopped with "no data saved" and wrote no plot. The list
is cleared with ``delete all`` just before the noise analysis.

1.4 Power-down transient stopped at the precharge edge
------------------------------------------------------

The pd deck stopped with "timestep too small" 2.7 ns after precharge rose in
the power-down sequence, at every corner tried. The sequencer's outputs left
the code model with 0.1 ns edges into the logic buffers. The bridge edges are
now 1 ns, as for every other logic edge of the benches, and the run
completes.

1.5 HBT probes failed on the extracted core
-------------------------------------------

The wake, pd and startup decks saved each HBT's junction voltages by device
name (``@q.xchan.xcore.xdet.xq1.qnpn13g2[vbe]``). Extraction flattens and
renumbers the core, and the eight parallel devices of the 1:8 pair lose
their names, so the decks stopped. The decks now save every HBT terminal
node by both its schematic and its extracted name (ngspice ignores the one
that does not exist), and tools/hbt_voltages.py finds the devices and their
nets in the run's own netlist and takes the largest voltage from the raw
file.

1.6 A large-signal vector lost between operating points
-------------------------------------------------------

The first compression measure of chan formed its probe current with ``let``
before the ``op`` that used it, and ngspice stopped with "vector
probe_large is not available". The current is now held in a control
variable, as the trim search holds its codes.

1.7 Q1's current read inside the core
-------------------------------------

det, chan, nep and startup read ``@q...xq1...[ic]``, which has no name on
the extracted core. Q1's emitter now has a port of the core (det_emitter),
returned through a 0 V source in every bench, and the load is taken as the
drop over that current, so the base current cancels in the responsivity
for a constant beta.

1.8 Operating points lost on singular divider nodes
---------------------------------------------------

At the crossing of ss with 3.6 V and -20 C, the operating point of s11 found
the rhigh nodes of the feedback divider singular on its first iteration,
gmin and source stepping failed, and the run gave no figure. The amp deck
had long carried 1 TOhm from every node to ground for the same reason. The
shared harness of the awake core (benches/common/awake_core.spice) now sets
that shunt for det, s11 and amp alike, and s11 reads -10.97 dB there. The
30-sample record of chan then lost sample 28 the same way, on xamp.fb1 in
one operating point of its trim search, so the direct channel's harness
(benches/common/direct_channel.spice) sets the shunt too, for chan, nep,
supply and the model's operating points.

2 Detector, match and core
==========================

2.1 Match optimised without the capacitor spread
------------------------------------------------

The first double-tuned match was fitted with the cap_cmim capacitors at their
typical value and gave -10.4 dB at ff_cold where -12 dB was expected. The
kit spreads cap_cmim by 10% over the corners. The match was fitted again
with that spread, and every corner now reads -11.8 dB or better.

2.2 Trim step grew at the carry
-------------------------------

With 100 um trim switches and segments of exact binary length, the step at
the carry from code 31 to 32 was 1.72% at ss_hot, because five on-switches
in series replace one. The switches were widened to 200 um and each segment
carries an allowance of one on-resistance (45 ohm), so the largest step is
now 1.58% (ff_cold).

2.3 S-parameter measure crashed ngspice
---------------------------------------

``meas sp`` ended ngspice with a segmentation fault, and ``.sp`` refuses a
single port. The s11 deck terminates a second port in 50 ohm and takes the
worst point with ``vecmax``.

2.4 RF source left floating
---------------------------

The first det deck read the same current with RF on and off, because the
source node was not connected to the 50 ohm resistor. The source now drives
rf_in through its 50 ohm.

2.5 Transient step of the detector current
------------------------------------------

A 0.25 ps step (about 40 points a cycle) read the responsivity 2.5% low
against 0.0625 ps. det uses 0.125 ps, within 0.2% of the finer step. chan and
nep keep 0.25 ps for their run time, so their current change is a lower
bound by about 2.5%.

2.6 Match detuned by the drawn core
-----------------------------------

With the core's estimated wire loads removed and the extracted core in
their place (6.7 fF at base_rf and 4.7 fF at rf), the worst S11 fell from
-11.85 dB to -4.64 dB (ss_cold). Q1's input capacitance is only about 5 fF,
so a few femtofarads move the resonances. The match was fitted again on the
extracted core at the four corners: L0 34 pH, C0 7.87 um square, L1 336 pH
and L2 551 pH, for -11.05 dB at worst.

2.7 Trim switches slowed every RF transient
-------------------------------------------

The extracted core carried each 200 um trim switch as twenty one-finger
devices, 240 PMOS in all, and det at tt took about twice as long as on the
schematic. The switches are now 40 um in four fingers (106 to 224 ohm on
over the corners), and each segment carries an allowance of 160 ohm, which
keeps the step at a carry within 0.2 LSB at typical. det at tt runs in 97 s
again.

3 Bias generator and switches
=============================

3.1 Zero-current state survived the operating point
---------------------------------------------------

A start-up branch that sensed a node charged by a PMOS copy of the mirror
left the zero-current state as a valid DC solution, and an operating point
landed there (pb at 3.16 V, vb at 9 mV). The start-up now senses vcas with an
inverter supplied from pb, which has no DC solution at zero current and draws
nothing once the core runs.

3.2 Floating gate of a held filter
----------------------------------

A vb filter held by a transmission gate on the mirror gate during precharge
left a floating node, and the operating point failed or settled with vb near
0 V. The filter was removed. A filter on vb itself would carry the 20 nA of
base current of both detectors and relax after precharge. vb noise is now
13.6 nV/rtHz at 1 kHz (tt), above the 5 nV of the noise budget, and the
replica trim cancels it at the output to within one trim step.

3.3 Start-up tied to the cascode bias
-------------------------------------

The cascode of the PTAT pair first took its gate from vcas, so the core could
start only after the vcas branch did. The PTAT collectors now have their own
self-biased cascodes.

3.4 Start-up kick too hard
--------------------------

The first kick device (1 um by 0.5 um) pulled pb to 0.42 V, vcas overshot to
2.3 V while vb was still low, and Q1's collector reached 1.485 V at ff_cold.
A 0.5 um by 4 um kick device keeps Q1 under 1.16 V.

3.5 Q1's current outside the core's own row at the crossings
-------------------------------------------------------------

The PTAT core resistor was rhigh, so Q1's current carried rhigh's 1.67 to 1
sheet spread and its -2300 ppm/K on top of the PTAT Delta-Vbe. The crossings
of fast passives with 85 C gave 18.2 uA and slow passives cold 5.9 uA,
against 5 to 15 uA, and that ratio of 3.07 was wider than the row allows, so
no centring could fix it. The core resistor is now rppd (234 to 286 Ohm/sq,
+170 ppm/K), which keeps the current close to PTAT, and Q1 runs at 7.6 to
13.1 uA over the corners and crossings (runs/crossings.log). Ic R_L now
carries the ratio of the rhigh and rppd sheets, so det_out reaches 2.83 V at
ff_cold, above the 2.75 V of the plan's budget, with every row still met.

3.6 vref and the start-up drop moved with the core resistor
-----------------------------------------------------------

vref and the nx drop are Vbe plus Delta-Vbe times a resistor ratio. With the
vref resistor left in rhigh, a hand estimate put vref near 1.25 V at the
crossing of fast passives with 85 C. Both resistors are rppd too, in their
old ratios to the core resistor, which were taken from resistances read in
ngspice at typical. A first cut from hand values that left out rhigh's
narrowing and head resistance put vref 50 to 80 mV low.

4 Difference amplifier and level shifter
========================================

4.1 Gain of 10.7 from unequal tails
-----------------------------------

The signal pair's tail sat at 1.35 V and the feedback pair's at 0.6 V, so the
two tail currents and transconductances differed and the closed-loop gain
read 10.7. The signal tail is now cascoded from vref and sized so that both
tails sit at the same drain voltage.

4.2 Body effect on the signal pair
----------------------------------

The signal pair, at the higher common mode, had about 1.5% more
transconductance than the feedback pair. It is drawn 5% narrower.

4.3 Input noise of 127 nV/rtHz
------------------------------

Flicker noise of the input pairs and the mirror gave 127 nV/rtHz at 1 kHz.
The input devices are now 76 to 80 um by 10 um and the mirror 14 um by
16 um, for 75 nV/rtHz at tt.

4.4 Low second pole
-------------------

A long-channel output PMOS put the second pole too low for the phase margin.
A 40 um by 1 um output device fixed it. Its systematic offset of about 10 mV
at out is removed by the trim with the rest of the offset.

4.5 Gain of 13.6 with the real core
-----------------------------------

The vref tap of the bias generator has about 135 kohm of source impedance,
and the feedback divider loaded it. An internal unity-gain buffer now drives
the divider and the feedback pair's reference input, so no current is drawn
from vref.

4.6 Phase margin of the vref buffer
-----------------------------------

The first vref buffer had 27 degrees of phase margin. A 16 um by 2 um output
stage with 2 pF and 39 kohm of compensation gives 75 degrees or more.

4.7 Gain spread over mismatch
-----------------------------

The single Rg unit dominated a gain spread of 1.5% (one sigma). Units 4 um
wide and larger tails bring it to 0.54%.

4.8 Loop probe and resistor value
---------------------------------

The feedback loop passes through no port, so the amp deck injects a current
around the first divider unit, equal to a series voltage of that unit's
resistance times the current. The r_ac value of the kit's resistor model
reads 0.14% low and spoiled the loop gain below 10 kHz, so the deck takes
r_dc. The ss_hot operating point of the deck needed ``rshunt=1e12``.

4.9 Trim shifters landed awake without vdd_logic
------------------------------------------------

pd at ff_cold and 85 C drew 19.8 uA with vdd up and vdd_logic absent. The six
trim shifters had latched high, while the bias and precharge shifters landed
in their power-down state. Each trim output drives the gates of a 200 um
trim switch, whose gate capacitance to the rail pulled the latch node up as
vdd rose. The latch now drives only a pair of output inverters, and the
current in that phase is 3.5 nA.

4.10 Supply reached the output through the Miller capacitor
------------------------------------------------------------

With a PMOS mirror and a PMOS output driver, the driver's gate must follow
vdd, and the Miller capacitor tied that gate to out. Above a few kHz it
carried the whole stage-1 current, so vdd reached out - vref at -50 to
-54 dB at 1 kHz and at about +4 dB at 1 MHz. The input pairs now fold
through PMOS cascodes into an nMOS mirror that drives an nMOS output stage,
so the capacitor lies between two nodes referred to vss. The vref buffer is
folded the same way. The supply bench (benches/supply.sp) reads the
rejection on out - vref at every corner.

4.11 Fold bias moved with vdd
-----------------------------

The sink that fed the diode of the PMOS fold sources had its drain on a node
that follows vdd. Its output conductance moved every fold source by about 2%
a volt, and the cancellation left -59 dB at 1 kHz. The sink is cascoded from
a stacked diode on iamp, and the folds' cascode gate has a branch of its own.

4.12 Operating point lost with degenerated mirrors
--------------------------------------------------

Degeneration resistors in the nMOS mirror and cascode bulks tied to their
sources made ``op`` fail at some trim codes, which mis-trims the channel
without an error. The mirror uses long devices instead, and the cascode
bulks are on vdd.

4.13 Output flat against the upper rail
---------------------------------------

With current-source pull-ups and input pairs that steered their whole tails
within 0.4 V, out was exactly flat at the upper rail, and the amp bench's
slope measure stopped on the logarithm of zero at ss_cold. One pull-up unit
hangs from the fold node, and the pairs run at a W/L of 0.6.

4.14 Slow wake of the folded amplifier
--------------------------------------

About 9 pF of fold-source gates on one diode fed by 5 uA delayed the fold
bias by about 3 us, and the detectors settled 5.5 us after enable at tt.
Smaller source units and 10 uA into the diode bring that to 3.8 us.

4.15 Mirror pole near 1 MHz
---------------------------

An nMOS mirror of 24 um length put its pole near 1 MHz and lost about 15 dB
of the rejection there, because the fold currents that vdd moves no longer
cancel. The mirror is 12 um long.

4.16 Input noise of 258 nV/rtHz
-------------------------------

The folded amplifier gave 258 nV/rtHz at 1 kHz at tt and 304 at ss_hot
against a budget of 100, read from a copy biased by an ideal 10 uA source.
Summed in nep's listing at the channel's own bias, the nMOS mirror gave 120
nV/rtHz a device at tt, the four PMOS fold units 84 each and the four input
devices 48 each. The pairs ran in strong inversion (W/L 0.6, gm/Id 6), so
the mirror's gm exceeded theirs. The pairs now run at W/L 2, the mirror is
56 um long at 1.5 uA, and the figure is taken from nep's listing
(amplifier_input_noise). The mirror's pole is low again, and the supply row
at 1 MHz is held as section 4.20 gives.

4.17 Large input pairs slowed the detectors
-------------------------------------------

With 1640 um2 in each input device the input noise reached 75 to 87
nV/rtHz, but the gate capacitance on det_out and rep_out (4.4 pF against
the 100 kohm loads) gave a differential time constant of 0.64 us at
ss_cold, and detector_settling read 5.7 us. The signal pair is held to 640
um2. The feedback pair, whose gates sit on the buffer and the divider tap,
keeps 1680 um2.

4.18 Large fold sources slowed the bias and lost the rejection at 1 MHz
------------------------------------------------------------------------

PMOS fold units of 768 um2 left bias_p with 21 pF against 18 uS, a time
constant of 1.2 us. The amplifier was still starved at the release, the
wake time reached 6.0 us and supply_rejection_1mhz -17 dB. The folds are
rppd resistors, which carry no flicker noise and load no bias node.

4.19 Resistor folds followed the bias chain, not vdd
----------------------------------------------------

With the fold nodes set by a cascode gate taken from the output stage's
top diode, the voltage across the fold resistors moved with vdd, and the
supply rejection at 1 kHz was -57 dB at ss_cold. The cascode gate now comes
from a replica of a fold (a resistor four thirds of a fold's and three
cascode devices on a cascoded unit), so the fold current is a fixed ratio of
a bias unit, and the top diode has a sink of its own.

4.20 Reference nodes lagged vdd at 1 MHz
----------------------------------------

The amplifier alone with an ideal bias gave -28 dB at 1 MHz, but the channel
gave -20 dB, because fold_ref and bias_cascode lag vdd through their
resistance and the cascodes' gates. Capacitors from both to vdd bring the
channel to -28 to -38 dB. The one on bias_cascode slows its pull-down at
wake, and at 18 um square the detectors settled in 4.7 us at ss_cold, so it
is 14 um square.

4.21 Unequal cascode voltages at 85 C
-------------------------------------

The supply rejection at 1 kHz read -47 to -66 dB at ss_hot in several
sizings, and -61 dB at the crossing ss_passives_fast, while the cold
corners gave -77 dB. It followed the difference between the two cascodes'
Vds, because the folding nodes move with vdd while stage1 and the mirror
node hold still, and unequal output conductances turn that into a
differential current. The drive is now 8 um by 8 um, which lifts stage1 to
the mirror diode's level, and ss_hot gives -75 dB.

4.22 Mirror node charged too slowly at wake
-------------------------------------------

With 1.2 uA in each cascode the mirror's 1.1 pF of gate charged for about a
microsecond at wake, out was 0.6 V from its settled value at the release, and
detector_settling reached 5.1 us at ss_cold. The fold resistors are sized
for 1.5 uA in each cascode.

4.23 Gain rose with det_out's level
-----------------------------------

The signal pair's source sits near det_out, 0.4 to 1.6 V above the feedback
pair's, and its lower body effect raises its gm in weak inversion. At W/L 4
the gain ran from 9.93 at ss_hot with det_out 1.49 V to 10.17 at ff_cold
with det_out 3.06 V. At W/L 2 it runs from 9.92 to 10.07 over the corners
and Q1's spread, centred by the signal pair's width.

4.24 Signal-tail cascode left saturation at ss_hot
--------------------------------------------------

The signal tail's cascode took its gate from buffer_output so that the two
tails' drains matched, which left it 0.04 V below saturation at ss_hot at
rest and further at lower det_out. Both tails now have a cascode on
tail_bias, a long diode fed by one PMOS unit.

4.25 Power-down transient stopped at the wake
---------------------------------------------

With each fold resistor drawn as three series rppd units, the pd bench
stopped at ss_hot at 102.2 us, in the second wake, where ngspice's step went
back behind a clock edge that the sequencer's co-simulation had already
passed ("time reversal in Icarus Shim VPI"). A maximum step of 20 ns moved
the stop to 64.2 us at ss_hot and gave "timestep too small" on the node
between two units at ff_cold. Each fold and the replica's resistor are now
one rppd device, and pd runs through at both of its corners.

5 Whole channel
===============

5.1 main did not finish in 40 minutes
-------------------------------------

The first main deck held RF for 0.5 us with gear integration and the step
left to the truncation-error control. The whole channel costs about 2 ms a
step, and the 94 GHz window needs about 26 steps a cycle, so the run was cut
at 40 minutes (2356 s of CPU time) with no figure. On the direct channel,
gear at that step count also reads the detector current 11% low.

5.2 Trapezoidal integration stopped at a clock edge
---------------------------------------------------

The second main deck used trapezoidal integration, which reads the detector
current within 1% at about 19 steps a cycle. It stopped with "timestep too
small" at xamp.fb2, a node of the feedback divider, on the first bench clock
edge inside the RF window (6.025 us).

5.3 XSPICE models forced the smallest truncation tolerance
----------------------------------------------------------

With the sequencer's code model present, ngspice sets trtol to the option
xtrtol, 1 unless given. main took 35 steps a cycle inside the RF window
where the direct channel took 19, and about 10 s of CPU time for each
nanosecond of RF. main now sets xtrtol=15, about 14 steps a cycle, and reads
the detector current 2% low against a 0.125 ps fixed step on the direct
channel.

5.4 main past its allowance with the folded amplifier
----------------------------------------------------

The folded amplifier adds devices to every step of main, and with the
0.18 us RF window main took 34.5 minutes of a whole sign-off run, beyond the
40-minute allowance less 20%, and the whole of CI took 40 minutes. The
window is now 0.15 us. The figure stays a lower bound of the settled
response.

5.5 Divider fault broke the amplifier's range sweep
---------------------------------------------------

With the feedback divider planted at a ratio of four, the amp bench's range
sweep of a fixed 4 uA no longer took out to the rail at ff_cold, the 1 dB
measure found no crossing, and the run gave no figure, so neither the gain
row nor the model's ratio row could catch the fault. The sweep now runs to
1.5 times the current that would take out to the rail at the measured
transimpedance, and the planted fault gives a gain of 4.99, which fails.

5.6 main's burst lost its first nanoseconds
--------------------------------------------

A burst started 10 us after ready carried no rectified current in its first
2 ns, because the time step had grown to 2 ns in the baseband run and the
truncation error did not catch the first cycles. A pilot source puts two
breakpoints 1 ps apart at the burst's start, which cuts the step to 0.1 ps.
The first ns now carries about 89% of the settled rectified current, and
the whole difference lies in the first 0.1 ns, while the match takes up the
RF. tools/burst_area.py prints the current of the burst's first ns against
its last 5 ns.

5.7 ready rose before the detectors settled
-------------------------------------------

ready rose 4.03 us after enable, while out entered the detector's band (1%
of the one-code step) at 4.09 and 4.12 us at ss_hot and ss_cold. The wake
bench now prints out's distance from settled at ready in percent of that
step (row ready_in_detector_band), and SETTLE_CYCLES is 24, so ready rises
at 4.63 us.

5.8 Divider fault stopped the range sweep at a flat rail
---------------------------------------------------------

With the resized amplifier and the divider planted at a ratio of four, out
lay exactly flat on its rail at the end of the amp bench's range sweep at
ss_cold and one more corner, db of the zero slope stopped the deck, and the
gain rows had no value there, so the fault could not be caught. The slope
is now taken in magnitude with a floor, and the planted fault gives a gain
of 4.98 to 5.03 at every corner, which fails.

5.9 main past its time limit on a slower machine
------------------------------------------------

On a machine where every bench ran about twice as long (det at tt 241 s in
a whole sign-off run), main had not finished after its 10-minute limit, so
channel_responsivity_typical had no value and the run failed. main took
9.9 minutes alone at tt on that machine (make main), and more inside the
whole run. The model benches took up to 713 s (W-band) and 919 s (D-band) a
corner against their 30 minutes. Each limit is now at least three times the
longest run seen: main and the W-band model bench 40 minutes, the D-band
model bench 50. The clean-clone run of 7e56d2d on the same machine passed,
with main at 719 s and the model benches at up to 763 s (W-band) and 772 s
(D-band) a corner.

6 Drawn core
============

6.1 Via landings under the minimum area
---------------------------------------

Lone 0.3 um landings in a via stack broke M2.d and M3.d (0.09 um2 against
0.144 um2). Every landing above Metal1 is 0.4 um square.

6.2 Untied substrate
--------------------

The npn13G2 cell of the kit has no substrate contact, so LVS found the HBT
substrate and an nMOS body on a net of their own when one guard ring missed
its vss track. Every nMOS ring is wired to vss.

6.3 Metal2 spacing at the gates
-------------------------------

The bulk tap of the ten-finger trim switches landed 0.2 um from the gate
stub, and the 0.4 um source and drain landings of 0.5 um wide devices came
within 0.125 um of the generator's gate metal (M2.b). On the 0.5 um long pMOS
of 1 and 2 um the far end of the ring is only 0.63 um from the gate stub, so
the two 0.4 um wide stubs would stand 0.23 um apart (M2.e asks 0.24 um).
Taps are placed at the far end of the ring and at least 0.64 um from the gate
stub, narrow devices use 0.2 um tall landings, and stubs start exactly at
their terminal.

6.4 Notches between tracks and stubs
------------------------------------

0.4 um landings on 0.3 um tracks left 0.06 um notches where two stubs of one
net met a track (M3.b). Tracks and stubs are 0.4 um wide.

6.5 Magic exits 0 after a script error
--------------------------------------

A Tcl error in the layout script left a partial GDS and a zero exit code.
``make layout`` checks for the size line that the script prints last. A proc
named ``port`` also replaced Magic's own command, so the script uses no such
name.

6.6 main ran past 40 minutes on the extracted core
--------------------------------------------------

With the extracted core in the channel, main stopped at its 40-minute limit
with no figure. A run of 20 ns of RF took 187 s, so each nanosecond of RF
costs about 8 s of CPU time against 6 s on the schematic. A 0.2 us window
then took 35.5 minutes inside a whole sign-off run (about 10 s for each
nanosecond there), too near the limit, so the window is now 0.18 us, and
main's figure stays a lower bound of the settled response.

6.7 Square halves of the collector shorts detuned the match
-----------------------------------------------------------

The collector shorts were split into halves to interleave them ABBA. Square
halves of 14.13 um lowered their row and shortened the rf stub, and rf lost
0.45 fF on which the match had been fitted. S11 went from -11.52 to
-10.20 dB at tt and from -11.04 to -9.97 dB at ss_hot. Halves of 9.97 um by
20 um keep the row's height, and S11 is back to -11.52 and -11.05 dB.

6.8 det is only meaningful on the extracted core
------------------------------------------------

The match is fitted on the extracted core, so det on the schematic reads
49 kV/W at ss_hot. When the schematic and the layout disagree, extraction
keeps geometric net names and det's HBT-voltage step stops on a missing
node, so the layout is rebuilt before any extracted run.

6.9 The choke's RF current returned across the core
---------------------------------------------------

L2 landed at the vb_rf pin on the core's left edge, and vb_rf's 4 pF
bypass sat at the top right, so the choke's RF current ran about 0.2 nH of
track and vss that the capacitance-only extraction did not see. The input
row now sits at the bottom of the core over an RF bay. A 1 pF cap_cmim
stands at the bay's edge with its top plate on a TopMetal1 tab (the vb_rf
pin) and its bottom plate on a Metal5 tab (the vss pin) 2 um beside it, so
the choke's current turns round within 8 um of the pins. The 4 pF stays as
the bias bypass behind it. The rf, C_in-to-base, vb_rf and emitter paths
are estimated from the drawn geometry in core_wiring, which sits in series
at the core's pins in every bench. The new core with the old match read
-9.46 dB at tt and -7.19 dB at ss_cold through core_wiring. The match was
fitted again over the four corners (L0 32.9 pH, C0 7.87 um square, L1
307.6 pH, L2 496.8 pH), for -12.2 dB at worst, and the detector reads
445.5 kV/W at tt and 268.5 kV/W at ss_hot (signoff sim at each corner).

6.10 Single cuts on the RF paths
--------------------------------

The first drawing of the bay brought C_in's top plate to Q1's base through
a single TopVia1 and a stack of single Via4 to Via1 cuts, about 38 ohm in
series with a base whose own resistance is about 108 ohm, and Q1's emitter
through two single cuts (18 ohm against its own 28.5 ohm). The capacitance-
only extraction sees none of it. C_in's plate now comes down through 3 by 3
TopVia1 and 4 by 4 Via4 to Via2 arrays to a Metal2 strap, the strap meets
the base bar at both ends with six Via1 cuts along it, and the emitter runs
on Metal2 to its pin with no cut. The estimated series resistance is 4.9 ohm
on the rf path and 1.3 ohm on the emitter, and core_wiring carries it.

6.11 Unequal capacitance on the detector outputs
------------------------------------------------

With the input row at the bottom, rep_out's trunk ran beside vb_rf's and
vcas's over their whole height, and the extraction gave rep_out 86.7 fF
against det_out's 69.9 fF. The loads carry supply ripple to both outputs
alike, so the difference of 16.8 fF through 100 kohm turned it into a
difference at 1 MHz, and supply_rejection_1mhz went from -35.4 to -30.2 dB
at tt. det_out and rep_out now have the outermost trunks, between the vss
trunk and a vss shield, and in the channels above the input row and the
bias nMOS row they lie side by side between quiet nets. The extraction
gives 98.5 fF against 94.8 fF, and the supply bench -33.4 dB at tt and
-33.5 to -35.0 dB at the other corners (signoff sim at each corner).

6.12 A layout fault stopped applying when the script was split
---------------------------------------------------------------

The placement procedures and rows moved from the radiometer_core script into
layout/core_placement.tcl, which both cores source, and the planted
collector-short fault no longer matched its file. patch refused its hunk and
the sign-off counted the fault as failed. The patch was written again against
the shared script, where the detector's collector-short stubs are drawn, so
it removes them from both cores, and the sign-off of radiometer_core catches
it in LVS again.

7 Model, logic and flow
=======================

7.1 Model decks probed the core by its schematic names
------------------------------------------------------

The model bench composes its block decks from the project's benches on the
sign-off header and netlist. Its first det run stopped on
``v(xcore.xdet.coll)``, a net that the extraction names ``xdet_coll``. The
probe served only two figures of det taken inside the core (vc_v and
vhbt_max_v). det now saves the HBT nodes under both names and takes
vhbt_max_v from its raw file with tools/hbt_voltages.py, as wake, startup
and pd do, and vc_v is gone. startup lost its vcas_v for the same reason.

7.2 The noise spectrum was not the current plot
-----------------------------------------------

After ``noise ... dec 10 100 10k`` ngspice leaves the integrated noise plot
current, so ``wrdata`` found no onoise_spectrum. The deck selects the plot
before it with ``setplot previous``.

7.3 Noise drawn at every input event
------------------------------------

The first model drew a new noise sample on every update, and an update also
follows each change of rf_in. Driven once per sample interval, it held each
draw for half the interval and gave half the noise density. Noise is now drawn
on the model's own tick alone.

7.4 Frame bench of 78 seconds
-----------------------------

The noiseless model of the frame bench kept the default update interval of
0.1 us through 1.3 s of frames, ten times the events of the noisy one. Both
run at the 1 us sample interval of the frames, and the bench takes 27 s.

7.5 Per-corner slack from the flow
----------------------------------

The flow's finish report gives the worst slack over both corners and no hold
figure, and ``report_worst_slack -corner`` stops with STA-0562 in this
OpenROAD. A hook after the final report writes one setup and one hold check
for each corner with ``report_checks -scenes``, and the figures are taken
from it. Their worst must agree with the flow's own report.

7.6 Model bench of seven minutes
--------------------------------

The first model bench took 7 minutes at one corner (tt, 414 s in the whole
sign-off run), with five det runs of 300 cycles across the band, the whole pd
deck of 140 us and chan. The divider fault reran it at every corner on two
cores after main (section 7.10), and the faults took 16 minutes of a 46-minute run. Every
band point and the channel on transistors now average 50 cycles of RF after
the same settling time. At 94 GHz that reads 520.94 kV/W against 520.61 of
300 cycles, and the channel 5.0965 MV/W against 5.0930 (tt). The power-down current comes from a deck of its own with one
wake, which gives the same 0.059 nA at tt as the pd deck's window after a
wake. The bench takes 4.3 minutes at tt.

7.7 ready rose before out had settled
-------------------------------------

ready rose one clock after the precharge release, 2.33 us after enable,
while the wake bench showed out still 70 to 195 mV from settled against a
1% band of about 15 mV. The wake time was 2.76 to 3.11 us. The sequencer now
counts SETTLE_CYCLES (18) clocks after the release before it raises ready,
which puts ready about 4.0 us after enable. The wake bench prints out's
distance from settled at the rise of ready (out_at_ready_pct), judged by the
row ready_settled.

7.8 Trim step and precharge offset read while out settled
---------------------------------------------------------

The model bench took both parameters at the precharge release, while out was
still moving. At ss_cold that gave a trim step of 5.04 mV against 12.6 mV
from the corner's own load and current, and a precharge offset of 79 mV
against 10 to 33 mV at the other corners. The trim step is now the change of
rep_out - det_out between codes 31 and 32 at two operating points
(benches/model/operating_points.sp), and the precharge offset is out - vref
at an operating point with precharge held, the level that a long precharge
ends at.

7.9 Precharge operating point set from a lost vector
----------------------------------------------------

The precharge source of the operating-point deck was first set from a vector
made before earlier ``op`` runs, and ngspice stopped with "no such
variable", because each ``op`` opens a plot of its own. It is set from the
control variable that holds the logic level.

7.10 The divider fault reran the whole model bench
--------------------------------------------------

The output-ratio row took its figure from the whole model bench, so its
planted fault reran that bench at four corners for 13 minutes after the spec
group. The row now has a bench of its own (model_ratio), the amplifier's
block run and the model's responsivity in Icarus, of about 20 s a corner,
and the fault is aimed at it.

8 D-band variant
================

8.1 Hand model at 140 GHz
-------------------------

The D-band core keeps Q1, the cascode and the 100 kOhm load, so its DC
block, collector short and match were first sized from a hand model of Q1's
input at 140 GHz. Q1's small-signal values were read from an operating
point of the extracted W-band core at tt (Ic 9.86 uA, gm 0.371 mS, Cbe
2.70 fF, Cbc 0.37 fF, Cbep 0.86 fF, with the kit's rbx 25.9 ohm, rbi
82.1 ohm and re 28.5 ohm for one emitter). The model puts rbx in series
with Cbep to ground, then rbi into Cbe and re, and takes the rectified
current as Ic |vbe|^2 / (4 (nf Vt)^2) of the voltage across Cbe.

The results of that model are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - 94 GHz
     - 140 GHz
   * - Q1's input impedance
     - 89.0 - j437 ohm
     - 88.9 - j295 ohm
   * - Current responsivity with all available power in Q1's input
     - 14.7 A/W
     - 6.63 A/W
   * - Current responsivity behind the match of Q 15, with 7 fF at base_rf,
       5 fF at rf and the RF path estimates of the drawn core
     - 4.2 A/W (W-band match)
     - 2.81 A/W (best match with S11 under -10.5 dB from 130 to 150 GHz)

Against det on the extracted W-band core at tt (4.46 A/W), the model reads
6% low at 94 GHz. At 140 GHz its best match was L0 44.7 pH with 26 fF at
the pad, L1 142.8 pH and L2 161 pH, for 281 kV/W at tt, and the DC block
moved the figure by about 1% from 100 fF to 700 fF. C_in is 150 fF and the
collector short 300 fF in two halves (3.8 ohm at 140 GHz, under 0.2% of
the base drive at the collector).

8.2 Hand-model match missed S11 at ff_cold
------------------------------------------

On the extracted dband_core the hand model's match gave 270.4, 158.7, 314.2
and 399.0 kV/W at tt, ss_hot, ss_cold and ff_cold, but S11 reached -6.14 dB
at ff_cold and -7.95 dB at tt, because the hand model held every capacitor
at its typical value and its band edges had only 0.5 dB to spare. The
match was fitted again on the extracted core at the four corners, for the
highest ss_hot responsivity with the worst S11 held under -9 dB: L0
46.0 pH, C0 4.2 um square, L1 157.1 pH and L2 177.1 pH.

8.3 ss_hot responsivity under the first cut's aim
-------------------------------------------------

The first cut aimed at 160 kV/W at ss_hot after extraction. In a coordinate
search of the match's four values on the extracted core, outside the
sign-off, with Q1's ac emitter current at 140 GHz calibrated against det at
each corner, every match that kept the worst S11 of the four corners under
-9 dB gave 156 to 158 kV/W at ss_hot, because the 14.3% band at ff_cold
bounds the loaded Q of the base node. The fitted match reads 158.2 kV/W there (det, 50 cycles), 1% under
the aim and 20% over the row of 132 kV/W, and it is kept.
