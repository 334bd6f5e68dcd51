# Caurel

Caurel is an 8-bit, 4 MS/s fully differential SAR ADC hard macro on IHP SG13G2 (sg13_lv devices) for the readout channel of a sensor chip. It converts a 2.0 Vppd input around a 0.6 V common mode against a 1.0 V reference, from a 1.2 V supply (1.08 to 1.32 V) at -40 to 85 C, in ten cycles of a 40 MHz clock. The macro sits beside the chip's logic and shares its supply, so the design keeps that supply's noise out of the codes: the comparator and the sampling switches see supply ripple only as common mode, and VREF feeds nothing but the DAC drivers with their gate buffers and the VX divider.

The comparator is a StrongARM latch with no preamplifier. An NMOS input pair on a clocked tail integrates onto its drains, a cross-coupled inverter pair stacked on those drains regenerates, four PMOS devices reset the internal and output nodes, and a NAND S-R latch with a power-down reset holds the decision. The rest is plain: CMOS transmission-gate input switches, bottom-plate sampling on a binary-weighted differential cap_cmim DAC, and tri-state inverter drivers supplied from VREF.

## Block diagram

```
                  TRACK, DRIVE                     TOP
          +-- dac_gate_buffer <----- phase_generator <---------- SAMPLE --------+
          |   (DRIVE on VREF)               |                                  |
          v                                 v                                  |
 VINP --> P dac_array --TOPP--+------- top_switch <-- VX -- vx_reference <-- VREF
 VINN --> N dac_array --TOPN--+                                                |
          ^                   |                                                |
          |                   v                                                |
          |       (INP = TOPN, INN = TOPP)                                     |
          |              comparator ---- Q = DECISION ----> sar_control -------+--> DOUT[7:0]
          |                   ^                              |     ^              VALID
          |                   | CMP_CLK                      |     |
          +-- dac_gate_buffer <-- DOWN_P[6:0], DOWN_N[6:0] --+     |
                              |                                    |
 CLK --> clock_buffer --------+------------ CLK_LOGIC -------------+
```

## Results

All figures below come from one sign-off run, `bash .ci/run` in a clean clone of commit e5ce994 with the shared folder beside it, at the corners of the specification: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). The limits are the specification's, except in the rows marked as the project's own. The comparator is drawn, and every bench simulates its capacitance-only extraction, while the other blocks are schematics with estimated wire loads. The Source column says which.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Code error, eight DC inputs, typical | at most 1 LSB | 0 LSB | typical | schematic, comparator extracted |
| Code error, eight DC inputs, every corner | at most 2 LSB | 0 LSB | worst of three corners | schematic, comparator extracted |
| Offset sigma, untrimmed | at most 6 mV (stretch 3 mV) | 2.09 mV | typical, 30 fixed-seed samples | extracted |
| Decision time at 1 mV, loaded by a flip-flop input | at most 2.5 ns | 1.53 ns (1.03 typical, 0.85 fast_hot) | slow_cold | extracted comparator, schematic clock buffer |
| Decision time at the crossing ss, 1.08 V, 85 C (project's row) | at most 2.5 ns | 1.71 ns | slow_cold at 85 C | extracted comparator, schematic clock buffer |
| Drawn comparator alone: DRC, LVS, decision time at 1 mV | no error, match, at most 2.5 ns | no error, match, 1.54 ns (1.04 typical, 0.85 fast_hot) | slow_cold | extracted (`signoff/comparator.toml`) |
| Code spread with 40 mVpp, 1.1 MHz ripple on VDD | at most 2 codes | 0 codes | every corner | schematic, comparator extracted |
| SNDR near Nyquist, 2.0 Vppd | at least 46 dB (stretch 48 dB) | 49.11 dB (49.68 typical, 49.67 fast_hot) | slow_cold | model |
| SNDR at a 7.5 mV comparator offset | | 47.23 dB (47.61 typical, 47.60 fast_hot) | slow_cold | model |
| Model against transistors, eight DC inputs | at most 1 LSB | 0 LSB | every corner | model and schematic |
| Analog and reference power at 4 MS/s | at most 0.4 mW | 0.0222 mW | typical | schematic, comparator extracted |
| Logic power, routed control | at most 0.4 mW | 0.1206 mW | typical | routed block |
| Analog and logic power together | at most 0.4 mW | 0.1428 mW | typical | goal of the two rows above |
| Comparator common mode at every decision edge (project's rows) | 0.5 to 0.7 V | 0.627 to 0.656 V | slow_cold (lowest), fast_hot (highest) | schematic, comparator extracted |
| Input switches off to the first driver on (project's row) | at least 50 ps | 161.5 ps (264.4 typical, 435.5 slow_cold) | fast_hot | schematic |
| Last driver off to the input switches on (project's row) | at least 50 ps | 53.5 ps (115.8 slow_cold, 62.0 fast_hot) | typical | schematic |
| Codes 10 % beyond each end, and the conversion after them (project's rows) | 255, 0, at most 1 LSB | 255, 0 and 0 LSB | every corner | schematic, comparator extracted |
| Power-down: DECISION, analog current, first code after release (project's rows) | at most 0.108 V, 5 uA, 1 LSB | 12.5 uV, 3.31 uA (2.51 typical, 2.24 slow_cold), 0 LSB | worst of three corners | schematic, comparator extracted |
| Control's self-checking bench | no failure | 0 failures in 571 checks | | logic (Verilator, around the model) |
| Control's reset test | no unknown output | 0 | | logic (Icarus) |
| Control's setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 | 0.329 and 0.125 ns | slow (setup), fast (hold) | routed block |
| Control's detailed-route and antenna violations | none | 0 | | routed block |

The sign-off verdicts of that run were SIGNOFF PASS for `signoff/caurel.toml` and for `signoff/comparator.toml`. All four planted faults are caught: a layout slip by the comparator's LVS, an input-pair sizing slip, made in the schematic and the layout alike, by the drawn comparator's decision row (3.71 ns at slow_cold), a slip in the DAC array script by the model's SNDR row (41.19 to 41.43 dB), and a slip in the control by the logic bench (65 failures).

The drawn comparator is 13.95 x 21.85 um (307 um2). Its layout is in doc/comparator_layout.png, and the project's own script finds its farthest N+ area 6.4 um from a substrate tie (LU.b allows 20 um). The datasheet (doc/datasheet.rst) gives the pins, the power split, the wake-up time and the model's spectrum, SNDR against offset and transfer curve.

`signoff/pending` lists what is still open, none of it a row of the specification: the top-plate leakage at the crossings ff and sf at 1.08 V and 85 C (0.78 and 0.34 mV against a 0.3 mV budget, after five recorded attempts), supply ripple on a code transition under mismatch, the model's residual track error at slow_cold, the later steps of the plan (the drawn DAC, the calibration mode, the lean control, the datasheet's integration figures), the routed control's area against the floorplan, and a fault in the kit's DRC deck.

Design runs outside sign-off, each recorded in its design note in `doc/`:

| Run | Command | Note |
|---|---|---|
| Input switch conductance against channel length | `make switch-sweep` | Input switch |
| Sampling network: track settling, phases, VX, gate drive | `make sampling` | Sampling network and DAC |
| Comparator kick against the DAC drivers at eight corners and skews | `make kickback` | DAC driver gates at the reference level |
| End-of-range plate offset at twelve corners, crossings and skews | `make plate-offset` | Top-plate leakage at the ends of the range |
| The recovery bench alone at the three corners | `make recovery` | Operating points, over-range and power-down |
| VREF and the inputs against an unpowered VDD, and the inputs against an unpowered VREF | `make supply-order` | Datasheet, section Supply order |
| Control through d_cosim with a behavioural comparator | `make control-smoke` | Conversion control |
| Each block's shortest bench at the corner crossings and the kit's skewed corners | `make crossings` | Corner crossings |
| Ripple and convert on five fixed-seed mismatch samples | `make mismatch` | Corner crossings |
| VX settling after power-up and PD exit | `make wakeup` | Sampling network and DAC, section Wake-up |
| Layout picture of the drawn comparator | `make layout-picture` | Comparator layout |
| The control's flow alone, into build/flow | `make flow` | Conversion control, section Place and route |
| Datasheet plots from the model at typical | `make datasheet-plots` | Datasheet |

The design runs that call ngspice directly take their start-up file from `build/design/.spiceinit`, which make writes from `PDK_ROOT` (one thread, the kit's compiled models, and a search path to the kit's model and standard-cell files).

## Commands

The main job converts the eight DC inputs of the convert bench at the typical corner and prints each code, its ideal code, the largest error and the analog power:

    make convert

The tests build everything from source (netlists from xschem, the DAC array, the control's co-simulation library, the comparator's layout, the real-number model and the logic benches), run the project's own measurement tests with their cases in `tests/cases/` (the worst-case picks of the benches, the LU.b and wide-metal figures, the SNDR measurement, the model's fits and parameter file, the logic bench's counts and the flow's report readers), and then run `signoff run` on each configuration in `signoff/`:

    make test

`.ci/run` installs what is missing (numpy and pytest from PyPI where python3 lacks them), prints `signoff/pending` and calls `make test`.

## Tools

The project needs `signoff`, the sign-off command installed on the team's machines. It runs the benches at the corners of the specification, with fixed-seed mismatch where matching matters, and holds every figure to its limit. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which is the one list of what is not met or not built yet.

Other tools: ngspice 45 with XSPICE d_cosim, Verilator 5 (through ngspice's vlnggen, and for the model and the logic bench), Icarus Verilog 13 (reset test, flow workload), xschem 3.4, Magic 8.3 with the kit's device generators, KLayout's Python module (in `$PYTHON_EXE`, by default /opt/eda/bin/python3), OpenROAD-flow-scripts under `FLOW_HOME` with Yosys, OpenROAD and OpenSTA, Tcl 8.6, Python 3 with numpy and pytest (matplotlib for the datasheet plots only), and the IHP SG13G2 kit under `PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | the converter top (hand-written), the DAC array with the Tcl script that types it out, and the control's co-simulation subcircuit |
| `rtl/` | the conversion control in SystemVerilog and its co-simulation top |
| `model/` | the real-number model, its block runs and fits, the SNDR measurement and the datasheet plot script |
| `flow/` | the control's stock OpenROAD flow script, its configuration, SDC and report readers |
| `layout/` | the comparator's Magic layout script, its picture script and the LU.b and wide-metal measurement |
| `benches/` | sign-off benches (plain ngspice decks, the agreement and logic commands, the logic bench and reset test), the script that picks their worst figures and, under `design/`, design runs outside CI |
| `signoff/` | the sign-off configurations (the converter of kind models, the drawn comparator of kind analog), the locked limits and the pending list |
| `tests/` | the cases of the project's own measurements and the planted faults |
| `doc/` | the datasheet, design notes, the design review and the notes on design failures |

## CPU time

In the sign-off run of commit e5ce994 on 8 cores, in a clean clone with the shared folder beside it and an empty environment, the whole `.ci/run` took 22.1 min of wall time and 137 min of CPU. A clean clone of the same commit with nothing beside it took 23.1 min and 144 min of CPU, and gave SIGNOFF PASS on both configurations with the lock check not applicable. The CPU figure varies by about 5 % between runs of the same commit, so the margin to the 150 minutes that CI allows is small. Each run is one ngspice thread. The DAC's gate buffers made every whole-converter run about a fifth slower (convert at typical: 384 s of CPU before, 465 s after, side by side), and the recovery bench adds about 15 CPU-minutes for its three corners. The faults of `signoff/caurel.toml` took 3.2 min and those of the drawn comparator 0.2 min. On a machine with 2 cores the same run needs at least 69 min. The whole-converter benches and the agreement are given 40 min each in `signoff/caurel.toml`, above signoff's default of 30, and the recovery bench 20 min.

There is no feedback amplifier and no self-biased block in the macro, so no stability or start-up row applies.
