# babyradiometer

babyradiometer is one pixel of a passive millimetre-wave imager on IHP SG13G2: a duty-cycled 94 GHz direct-detection front end. An npn13G2 square-law detector at about 10 uA, buffered by an sg13_hv cascode that holds its collector near 0.9 V, turns the available RF power into a change of its mean collector current across a 100 kOhm rhigh load. An identical undriven replica gives the DC reference, and its six-bit trimmed load removes the detector-to-replica offset. A two-stage differential-difference amplifier gains the difference by ten. A PTAT bias generator, sg13_hv power-down and precharge switches, level shifters from the 1.2 V logic and a SystemVerilog sequencer wake the channel from power-down within 5 us.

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

The detector, replica, bias generator and switches are drawn (radiometer_core, 164.5 um by 379.9 um, layout/radiometer_core.tcl), and every bench that holds the core simulates its Magic extraction with capacitance, so the rows that the specification holds on the extracted core are judged there. The amplifier and the level shifters are schematics with junction areas and estimated wire loads, and no figure comes from the real-number model, which is not built yet. The corners are tt (3.3 V, 27 C), ss_hot (ss, 3.0 V, 85 C, wcs passives and HBT), ss_cold (ss, 3.0 V, -20 C, wcs) and ff_cold (ff, 3.6 V, -20 C, bcs).

RUN_PARAGRAPH

The tables below are written by tools/results_tables.py from the values of that run (spec/values.csv and report.json of each configuration). The Netlist column is signoff's own word for the run of each row, which says "schematic" wherever an undrawn block (the amplifier) takes part, even with the extracted core in the same netlist.

<!-- results: written by tools/results_tables.py -->
<!-- end of results -->

The datasheet (doc/datasheet.rst) gives the same tables with the figures that are not rows.

Not built yet, and listed in `signoff/pending`: the real-number model with its bench, NETD and agreement row, the divider fault's effect on the model, and the sequencer's stock flow run with its slack and routing rows.

## Commands

`make` builds the sequencer's co-simulation module and the core's GDS and runs every bench at the typical corner through `signoff sim`, printing the results table. `make test` is the continuous-integration command: unit tests of the project's own measurements, a lint and synthesis check of the sequencer, the core's GDS, and the whole `signoff run` of each configuration in signoff/ (the drawn core's first, then the channel's), after which it prints the open items of `signoff/pending`. It fails when either run fails. `.ci/run` installs what it needs and calls `make test`.

| Target | What it does |
|---|---|
| `make` | co-simulation module, then every bench at `CORNER` (default tt) |
| `make test` | unit tests, lint, GDS, whole sign-off run of every configuration, open items |
| `make layout` | GDS of the core in build/gds, from the Magic script and the resistor-layer step |
| `make layout-plot` | the datasheet's picture of the drawn core |
| `make logic-bench` | self-checking sequencer testbench in Icarus |
| `make mismatch30` | 30 mismatch samples of chan at tt, recorded in runs/ |
| `make crossings` | each block's shortest bench at the corner crossings, recorded in runs/ |
| `make plots` | wake bench at tt and the datasheet's wake plot (needs matplotlib) |

## Required tools

The project needs `signoff`, the sign-off command of this workplace, which runs the benches at the corners of the specification and judges every figure against the locked limits. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. It also needs ngspice 45 with d_cosim and the Icarus code model, Icarus Verilog, Verilator, Yosys with read_slang, Magic, Netgen and KLayout with its Python module (`PYTHON_EXE` names a Python that has it), Python 3 with pytest, and the IHP SG13G2 PDK under `PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block |
| layout/ | Magic script of the drawn core |
| rtl/ | sequencer |
| benches/ | ngspice decks, shared bench parts, co-simulation wrapper, logic testbench |
| signoff/ | configurations of the channel and the drawn core, locked limits, open items |
| tools/ | bench figures, HBT probes and voltages, resistor-layer step, layout picture, results tables, crossings runner |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review, design notes |
