# babyradiometer

babyradiometer is one pixel of a passive millimetre-wave imager on IHP SG13G2: a duty-cycled 94 GHz direct-detection front end. An npn13G2 square-law detector at about 10 uA, buffered by an sg13_hv cascode that holds its collector near 0.9 V, turns the available RF power into a change of its mean collector current across a 100 kOhm rhigh load. An identical undriven replica gives the DC reference, and its six-bit trimmed load removes the detector-to-replica offset over about 3 sigma of the kit's mismatch. A part beyond that range ends at the end code with its offset left at the output. A two-stage differential-difference amplifier gains the difference by ten. A PTAT bias generator, sg13_hv power-down and precharge switches, level shifters from the 1.2 V logic and a SystemVerilog sequencer wake the channel from power-down within 5 us.

A D-band variant (dband_channel) detects at 140 GHz, from 130 to 150 GHz, with the same blocks around a drawn core of its own (dband_core), whose DC block and collector short are sized for 140 GHz, behind a lumped 140 GHz match (dband_match).

```
                         radiometer_channel
 rf_in --[input_match]--+-------------------------------------------+
                        | radiometer_core                           |
                        |   detector (Q1, M1, R_L, C_c, C_in) --det_out--+
                        |   replica (trimmed R_L)            --rep_out--+|--[difference_amp x10]-- out (2 pF ADC)
                        |   bias_generator (PTAT, vb, vcas, vref, iamp)||
                        |   switches (clamps, precharge short)         ||
                        +-------------------------------------------+
 enable, trim_in --[sequencer]--[level_shifter x8]-- en, pre, trim[5:0]
 clk (10 MHz)          1.2 V          1.2 V to 3.3 V, reset by logic_sense
```

## Results

The detector, replica, bias generator and switches are drawn (radiometer_core, layout/radiometer_core.tcl, and the D-band's dband_core, layout/dband_core.tcl, both from the placement procedures of layout/core_placement.tcl), and every bench that holds the core simulates its Magic extraction with capacitance, so the rows that the specification holds on the extracted core are judged there. Magic extracts no inductance, so the core's RF paths (rf to Q1's base through C_in, base_rf, vb_rf through its RF bypass to vss, and Q1's emitter) are estimated from their drawn geometry in ip/core_wiring.spice (ip/dband_wiring.spice for the D-band core), which every bench puts in series at the core's pins beside the match. The amplifier and the level shifters are schematics with junction areas and estimated wire loads. The model's figures come from the real-number model in Icarus, whose parameters the model bench takes from block runs on the extracted core at the same corner, and the sequencer's slack and routing come from its routed layout in the stock flow. The corners are tt (3.3 V, 27 C), ss_hot (ss, 3.0 V, 85 C, wcs passives and HBT), ss_cold (ss, 3.0 V, -20 C, wcs) and ff_cold (ff, 3.6 V, -20 C, bcs).

The tables below are written by tools/results_tables.py (`make results`) from the values of the whole sign-off run that each table names (spec/values.csv and report.json of each configuration, and the wall and CPU time of each configuration's run). The Bench column names the deck or command of each row. The Source column gives the view of every block that the row's runs held, as the cells.spice files of the run folders name them. The datasheet's curves are drawn from the same run by tools/plot_datasheet.py (`make plots`).

The channels' configurations list the amplifier and level shifters as schematics, so signoff's own table in the CI log prints "met on the schematic" for every row of babyradiometer.toml and dband.toml, also for rows whose runs held the extracted core. The cores' own configurations (radiometer_core.toml, dband_core.toml) have a layout alone and print "met". The D-band's rows (dband.toml) are the project's own, set to beat the reference document's measured D-band detector (132 kV/W and 4.2 pW/rtHz). Both are true of the same runs: in the channel's rows the core is extracted and the amplifier and shifters are schematics, as the Source column says.

The wake rows (wake_time, detector_settling, ready_settled and ready_in_detector_band, and the D-band's dband_wake_time) are taken with RF off and the replica one code low. A larger settled output, as -40 dBm at rf_in gives, takes longer to settle, so out is read at ready. The power-down rows (powerdown_current and hbt_voltage_powerdown, and the D-band's) are taken at 85 C at both corners, so their ff_cold figures are those of ff, 3.6 V and 85 C with bcs passives.

<!-- results: written by tools/results_tables.py -->
radiometer_core.toml (verdict PASS, make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Mismatch samples | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| q1_bias_current | at least 5 and at most 15 | uA | 9.872 | 10.62 | 7.552 | 9.269 |  | core (benches/core.sp) | extracted core | pass |

babyradiometer.toml (verdict PASS, make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Mismatch samples | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| detector_responsivity | at least 100 | kV/W | 446 | 268.6 | 525.4 | 649.1 |  | det (benches/det.sp) | extracted core with the schematic amplifier | pass |
| channel_nep | at most 5 | pW/rtHz | 0.6985 | 1.319 | 0.6958 | 0.3923 |  | nep (benches/nep.sp) | extracted core with the schematic amplifier, level shifters and sg13g2_inv_1 | pass |
| input_match | at most -8 | dB | -13.15 | -12.39 | -12.28 | -12.24 |  | s11 (benches/s11.sp) | extracted core with the schematic amplifier | pass |
| wake_time | at most 5 | us | 3.253 | 3.637 | 3.631 | 3.007 |  | wake (benches/wake.sp) | extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |
| powerdown_current | at most 200 | nA |  | 0.503 |  | 3.664 |  | pd (benches/pd.sp) | extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |
| active_power | at most 1 | mW | 0.4382 |  |  |  |  | wake (benches/wake.sp) | extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |
| amplifier_phase_margin | at least 55 | deg | 68.43 | 72.25 | 70.13 | 65.11 |  | amp (benches/amp.sp) | extracted core with the schematic amplifier | pass |
| detector_responsivity_stretch | at least 300 (stretch) | kV/W | 446 |  |  |  |  | det (benches/det.sp) | extracted core with the schematic amplifier | stretch |
| channel_responsivity_typical | at least 1 | MV/W | 4.472 |  |  |  |  | main (benches/main.sp) | extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |
| channel_responsivity | at least 1 | MV/W | 4.453 | 2.69 | 5.245 | 6.45 |  | chan (benches/chan.sp) | extracted core with the schematic amplifier, level shifters and sg13g2_inv_1 | pass |
| channel_responsivity_mismatch | at least 1 | MV/W |  |  |  |  | 3.864 to 4.692 (10) | chan (benches/chan.sp) | extracted core with the schematic amplifier, level shifters and sg13g2_inv_1 | pass |
| channel_offset | reported (stretch) | mV |  |  |  |  | -3865 to 3321 (3sigma of 10) | chan (benches/chan.sp) | extracted core with the schematic amplifier, level shifters and sg13g2_inv_1 | stretch |
| bias_startup | at most 5 | us | 0.5567 | 0.5128 | 0.6505 | 0.5771 |  | startup (benches/startup.sp) | extracted core with the schematic amplifier and level shifters | pass |
| model_agreement | at most 0.5 | dB | 0.001199 | 0.05912 | 0.005176 | 0.08976 |  | model (python3 tools/model_bench.py) | model (extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1) | pass |
| model_netd | reported (stretch) | K | 28.38 | 54.21 | 28.45 | 16.01 |  | model (python3 tools/model_bench.py) | model (extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1) | stretch |
| sequencer_bench | at most 0 |  | 0 |  |  |  |  | logic (make -s logic-bench) | model | pass |
| sequencer_reset | at most 0 |  | 0 |  |  |  |  | logic (make -s logic-bench) | model | pass |
| sequencer_setup_slack | at least 0 | ns | 77.61 |  |  |  |  | flow (flow/run.sh) | routed layout of the stock flow | pass |
| sequencer_hold_slack | at least 0 | ns | 0.107 |  |  |  |  | flow (flow/run.sh) | routed layout of the stock flow | pass |
| sequencer_route | at most 0 |  | 0 |  |  |  |  | flow (flow/run.sh) | routed layout of the stock flow | pass |
| hbt_voltage_awake | at most 1.5 | V | 1.129 | 1.074 | 1.114 | 1.19 |  | wake (benches/wake.sp) | extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |
| hbt_voltage_powerdown | at most 1.5 | V |  | 1.074 |  | 1.125 |  | pd (benches/pd.sp) | extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |
| channel_compression | at least -1 and at most 1 | dB | -0.003554 | -0.004515 | -0.003916 | 0.003768 |  | chan (benches/chan.sp) | extracted core with the schematic amplifier, level shifters and sg13g2_inv_1 | pass |
| channel_compression_mismatch | at least -1 and at most 1 | dB |  |  |  |  | -0.01259 to 0.004017 (10) | chan (benches/chan.sp) | extracted core with the schematic amplifier, level shifters and sg13g2_inv_1 | pass |
| detector_settling | at most 5 | us | 4.358 | 4.1 | 4.059 | 4.205 |  | wake (benches/wake.sp) | extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |
| amplifier_gain | at least 9.9 and at most 10.1 |  | 10.01 | 9.959 | 9.99 | 10.05 |  | amp (benches/amp.sp) | extracted core with the schematic amplifier | pass |
| amplifier_gain_low_input | at least 9.9 and at most 10.1 |  | 9.984 | 9.916 | 9.956 | 10.04 |  | amp (benches/amp.sp) | extracted core with the schematic amplifier | pass |
| amplifier_gain_high_input | at least 9.9 and at most 10.1 |  | 10.02 | 9.987 | 10.02 | 10.07 |  | amp (benches/amp.sp) | extracted core with the schematic amplifier | pass |
| amplifier_input_noise | at most 100 | nV/rtHz | 83.32 | 95.67 | 80.56 | 73.55 |  | nep (benches/nep.sp) | extracted core with the schematic amplifier, level shifters and sg13g2_inv_1 | pass |
| model_output_ratio | at least 9.9 and at most 10.1 |  | 10.01 | 9.959 | 9.99 | 10.05 |  | model_ratio (python3 tools/model_bench.py ratio) | extracted core with the schematic amplifier | pass |
| vref_buffer_phase_margin | at least 55 | deg | 78.39 | 83.04 | 82.98 | 72.17 |  | amp (benches/amp.sp) | extracted core with the schematic amplifier | pass |
| ready_time | at most 5 | us | 4.626 | 4.626 | 4.626 | 4.626 |  | wake (benches/wake.sp) | extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |
| ready_settled | at most 1 | % | 0.05615 | 0.05219 | 0.07393 | 0.01349 |  | wake (benches/wake.sp) | extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |
| ready_in_detector_band | at most 1 | % | 0.5771 | 0.4169 | 0.7072 | 0.1882 |  | wake (benches/wake.sp) | extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |
| supply_rejection_1khz | at most -60 | dB | -87.76 | -75.07 | -88.7 | -91.49 |  | supply (benches/supply.sp) | extracted core with the schematic amplifier, level shifters and sg13g2_inv_1 | pass |
| supply_rejection_1mhz | at most -20 | dB | -32.3 | -38.67 | -31.23 | -28.4 |  | supply (benches/supply.sp) | extracted core with the schematic amplifier, level shifters and sg13g2_inv_1 | pass |

dband_core.toml (verdict PASS, make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Mismatch samples | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| q1_bias_current | at least 5 and at most 15 | uA | 9.872 | 10.62 | 7.552 | 9.269 |  | core (benches/dband/core.sp) | extracted D-band core | pass |

dband.toml (verdict PASS, make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Mismatch samples | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| dband_detector_responsivity | at least 132 | kV/W | 271.4 | 158.2 | 310.1 | 416.7 |  | det (benches/dband/det.sp) | extracted D-band core with the schematic amplifier | pass |
| dband_channel_responsivity | at least 1 | MV/W | 2.719 | 1.547 | 3.027 | 4.198 |  | chan (benches/dband/chan.sp) | extracted D-band core with the schematic amplifier, level shifters and sg13g2_inv_1 | pass |
| dband_channel_responsivity_mismatch | at least 1 | MV/W |  |  |  |  | 2.354 to 3.159 (10) | chan (benches/dband/chan.sp) | extracted D-band core with the schematic amplifier, level shifters and sg13g2_inv_1 | pass |
| dband_channel_nep | at most 4.2 | pW/rtHz | 1.143 | 2.291 | 1.204 | 0.602 |  | nep (benches/dband/nep.sp) | extracted D-band core with the schematic amplifier, level shifters and sg13g2_inv_1 | pass |
| dband_input_match | at most -8 | dB | -10.38 | -11.75 | -11.31 | -9.277 |  | s11 (benches/dband/s11.sp) | extracted D-band core with the schematic amplifier | pass |
| dband_model_agreement | at most 0.5 | dB | 0.007612 | 0.1559 | 0.2002 | 0.01656 |  | model (python3 tools/model_bench.py dband) | model (extracted D-band core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1) | pass |
| dband_wake_time | at most 5 | us | 3.252 | 3.636 | 3.63 | 3.006 |  | wake (benches/dband/wake.sp) | extracted D-band core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |
| dband_powerdown_current | at most 200 | nA |  | 0.5031 |  | 3.664 |  | pd (benches/dband/pd.sp) | extracted D-band core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |
| dband_active_power | at most 1 | mW | 0.4382 |  |  |  |  | wake (benches/dband/wake.sp) | extracted D-band core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |
| dband_amplifier_phase_margin | at least 55 | deg | 68.43 | 72.25 | 70.13 | 65.11 |  | amp (benches/dband/amp.sp) | extracted D-band core with the schematic amplifier | pass |
| dband_hbt_voltage_awake | at most 1.5 | V | 1.147 | 1.093 | 1.13 | 1.206 |  | wake (benches/dband/wake.sp) | extracted D-band core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |
| dband_hbt_voltage_powerdown | at most 1.5 | V |  | 1.093 |  | 1.144 |  | pd (benches/dband/pd.sp) | extracted D-band core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1 | pass |

Time of each configuration's sign-off run (make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

| Configuration | Cores | Wall (min) | CPU (min) | Spec group (min) | Faults group (min) |
|---|---|---|---|---|---|
| radiometer_core | 1 | 0.7 | 0.8 | 0.5 | 0.2 |
| babyradiometer | 4 | 23.8 | 86.0 | 20.5 | 3.3 |
| dband_core | 1 | 0.7 | 0.8 | 0.4 | 0.2 |
| dband | 4 | 14.6 | 51.5 | 14.5 | 0.1 |
| all, side by side |  | 23.8 | 139.0 |  |  |
<!-- end of results -->

The datasheet (doc/datasheet.rst) gives the same tables with the figures that are not rows. The open items are listed in signoff/pending, which CI prints after the runs.

## Commands

`make` builds the sequencer's co-simulation module and the cores' GDS and runs the quick benches at the typical corner side by side on the machine's cores through `signoff sim`, without mismatch samples, and prints one results table. main (the whole sequenced channel with a 94 GHz burst, the longest run of the sign-off), the model bench and the stock flow have targets of their own. `make test` is the continuous-integration command: unit tests of the project's own measurements, a lint and synthesis check of the sequencer, the core's GDS, and the whole `signoff run` of each configuration in signoff/. The configurations run in two lines side by side, each on half the cores, so their shares never add to more than the cores: the W-band channel in one, and the drawn cores' short runs and then the D-band channel in the other. `make test` prints each run's log, each configuration's wall and CPU time, and then the open items of `signoff/pending`. It fails when any run fails. `.ci/run` installs what it needs and calls `make test`. The time of each configuration in the run that the tables name is in the last results table.

| Target | What it does |
|---|---|
| `make` | co-simulation module, GDS, then the quick benches at `CORNER` (default tt) in one table |
| `make main` | the whole sequenced channel with a 94 GHz burst at `CORNER` |
| `make dband-main` | the whole sequenced D-band channel with a 140 GHz burst at tt, recorded in runs/dband_main.log, a failure too |
| `make model` | the model bench at `CORNER`: block runs, model parameters, the model's frames in Icarus and the channel on transistors |
| `make flow` | the sequencer through the stock ORFS flow, with its slack and routing figures |
| `make test` | unit tests, lint, GDS, whole sign-off run of every configuration, open items |
| `make layout` | GDS and LEF of both cores in build/gds, from their Magic scripts and the resistor-layer step |
| `make layout-plot` | the datasheet's pictures of the drawn cores |
| `make logic-bench` | self-checking sequencer testbench around the model in Icarus |
| `make mismatch30` | 30 mismatch samples of chan at tt, recorded in runs/ |
| `make crossings` | each block's shortest bench at the corner crossings, recorded in runs/ |
| `make results LABEL=...` | the results tables of the README and datasheet, from the last whole sign-off run in build/signoff |
| `make plots LABEL=...` | the datasheet's curves from the same run (needs matplotlib) |

## Required tools

The project needs `signoff`, the sign-off command of this workplace, which runs the benches at the corners of the specification and judges every figure against the locked limits. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. It also needs ngspice 45 with d_cosim and the Icarus code model, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD-flow-scripts under `FLOW_HOME`, Magic, Netgen and KLayout with its Python module (`PYTHON_EXE` names a Python that has it), Python 3 with pytest, and the IHP SG13G2 PDK under `PDK_ROOT`.

## Views

Each block is delivered in the views listed in the next table. The GDS, the LEF and the extracted netlist are built from the sources and never committed.

| Block | Views |
|---|---|
| radiometer_core | schematic (ip/radiometer_core.spice), layout (build/gds/radiometer_core.gds from `make layout`), abstract (build/gds/radiometer_core.lef from the same script, pins on their own nets' metal and all other metal as obstruction, checked by the core's sign-off), extracted netlist with capacitance (netlists/radiometer_core.spice of each signoff run folder), RF path wiring (ip/core_wiring.spice) |
| input_match | schematic of lumped inductors of stated Q (ip/input_match.spice), not drawn |
| dband_core | schematic (ip/dband_core.spice), layout and abstract (build/gds/dband_core.gds and .lef from `make layout`, checked by its own sign-off), extracted netlist with capacitance, RF path wiring (ip/dband_wiring.spice) |
| dband_match | schematic of lumped inductors of stated Q at 140 GHz (ip/dband_match.spice), not drawn |
| difference_amp, level_shifter, logic_sense | schematic with junction areas and estimated wire loads |
| radiometer_channel, dband_channel | schematic top levels (ip/radiometer_channel.spice, ip/dband_channel.spice) |
| sequencer | RTL (rtl/sequencer.sv), routed layout of the stock flow (`make flow`) |
| radiometer_model | real-number model (model/radiometer_model.sv) |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block |
| layout/ | Magic scripts of the drawn cores and their shared placement procedures, which write their GDS and LEF |
| rtl/ | sequencer |
| model/ | real-number model of the channel |
| flow/ | stock ORFS flow script, design configuration, SDC and hooks of the sequencer |
| benches/ | ngspice decks, the D-band's decks (benches/dband/), shared bench parts, co-simulation wrapper, logic testbench, the model's frame bench and noise deck |
| signoff/ | configurations of both channels and both drawn cores, locked limits, open items |
| tools/ | bench figures, model bench, flow figures, HBT probes and voltages, resistor-layer step, layout picture, datasheet plots, results tables, crossings runner |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review, design notes |
