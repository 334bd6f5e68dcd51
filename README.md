# Caurel

Caurel is an 8-bit, 4 MS/s fully differential SAR ADC hard macro on IHP SG13G2 (sg13_lv devices) for the readout channel of a sensor chip. It converts a 2.0 Vppd input around a 0.6 V common mode against a 1.0 V reference, from a 1.2 V supply (1.08 to 1.32 V) at -40 to 85 C, in ten cycles of a 40 MHz clock. The macro sits beside the chip's logic and shares its supply, so the design keeps that supply's noise out of the codes: the comparator and the sampling switches see supply ripple only as common mode, and VREF feeds nothing but the DAC drivers and the VX divider.

The comparator is a StrongARM latch with no preamplifier. An NMOS input pair on a clocked tail integrates onto its drains, a cross-coupled inverter pair stacked on those drains regenerates, four PMOS devices reset the internal and output nodes, and a NAND S-R latch with a power-down reset holds the decision. The rest is plain: CMOS transmission-gate input switches, bottom-plate sampling on a binary-weighted differential cap_cmim DAC, and tri-state inverter drivers supplied from VREF.

## Block diagram

```
                  TRACK, DRIVE                     TOP
          +------------------------ phase_generator <---------- SAMPLE --------+
          |                                 |                                  |
          v                                 v                                  |
 VINP --> P dac_array --TOPP--+------- top_switch <-- VX -- vx_reference <-- VREF
 VINN --> N dac_array --TOPN--+                                                |
          ^                   |                                                |
          |                   v                                                |
          |       (INP = TOPN, INN = TOPP)                                     |
          |              comparator ---- Q = DECISION ----> sar_control -------+--> DOUT[7:0]
          |                   ^                              |     ^              VALID
          |                   | CMP_CLK                      |     |
          +------------ DOWN_P[6:0], DOWN_N[6:0] ------------+     |
                              |                                    |
 CLK --> clock_buffer --------+------------ CLK_LOGIC -------------+
```

## Results

All figures below come from one sign-off run, `bash .ci/run` in a clean clone of commit 3bc2399 with the shared folder beside it, at the corners of the specification: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). The limits are the specification's. The comparator is drawn, and every bench simulates its capacitance-only extraction, while the other blocks are schematics with estimated wire loads. The Source column says which.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Code error, eight DC inputs, typical | at most 1 LSB | 0 LSB | typical | schematic, comparator extracted |
| Code error, eight DC inputs, every corner | at most 2 LSB | 0 LSB | worst of three corners | schematic, comparator extracted |
| Offset sigma, untrimmed | at most 6 mV (stretch 3 mV) | 2.09 mV | typical, 30 fixed-seed samples | extracted |
| Decision time at 1 mV, loaded by a flip-flop input | at most 2.5 ns | 1.53 ns (1.04 typical, 0.85 fast_hot) | slow_cold | extracted comparator, schematic clock buffer |
| Decision time at the crossing ss, 1.08 V, 85 C (row of the project's own) | at most 2.5 ns | 1.72 ns | slow_cold at 85 C | extracted comparator, schematic clock buffer |
| Drawn comparator alone: DRC, LVS, decision time at 1 mV | no error, match, at most 2.5 ns | no error, match, 1.54 ns (1.04 typical, 0.85 fast_hot) | slow_cold | extracted (`signoff/comparator.toml`) |
| Code spread with 40 mVpp, 1.1 MHz ripple on VDD | at most 2 codes | 0 codes | every corner | schematic, comparator extracted |
| Analog and reference power at 4 MS/s | at most 0.4 mW | 0.0212 mW | typical | schematic, comparator extracted |
| Logic power, routed control | at most 0.4 mW, and at most 0.4 mW with the analog power | not built | | flow |
| SNDR near Nyquist, 2.0 Vppd | at least 46 dB (stretch 48 dB) | not built | | model |
| Model against transistors, eight DC inputs | at most 1 LSB | not built | | model |
| Control's self-checking bench and reset test | no failure, no unknown output | not built | | logic |
| Control's slack and routing | no negative slack, no violation | not built | | flow |

The drawn comparator is 13.95 x 21.85 um (307 um2). Its layout is in doc/comparator_layout.png, and the project's own script finds its farthest N+ area 6.4 um from a substrate tie (LU.b allows 20 um). Both planted faults of the drawn comparator are caught: a layout slip by LVS and an input-pair sizing slip, made in the schematic and the layout alike, by the decision row (3.71 ns at slow_cold).

The sign-off verdicts are SIGNOFF PASS for `signoff/comparator.toml` and SIGNOFF OPEN for `signoff/caurel.toml`: every row that has its bench is met, and every part that is not built yet (the real-number model, the control's bench and flow, the datasheet and their planted faults) stands in `signoff/pending` with its reason.

Design runs outside sign-off, each recorded in its design note in `doc/`:

| Run | Command | Note |
|---|---|---|
| Input switch conductance against channel length | `make switch-sweep` | Input switch |
| Sampling network: track settling, phases, VX, gate drive | `make sampling` | Sampling network and DAC |
| Comparator kick against the DAC drivers | `make kickback` | DAC drivers against the comparator kick |
| Control through d_cosim with a behavioural comparator | `make control-smoke` | Conversion control |
| Each block's shortest bench at the corner crossings | `make crossings` | Corner crossings |
| Ripple and convert on five fixed-seed mismatch samples | `make mismatch` | Corner crossings |
| VX settling after power-up and PD exit | `make wakeup` | Sampling network and DAC, section Wake-up |
| Layout picture of the drawn comparator | `make layout-picture` | Comparator layout |

## Commands

The main job converts the eight DC inputs of the convert bench at the typical corner and prints each code, its ideal code, the largest error and the analog power:

    make convert

The tests build everything from source (netlists from xschem, the DAC array, the control's co-simulation library, the comparator's layout), run the project's own measurement tests (the worst-case picks of the benches and the LU.b and wide-metal figures, with their cases in `tests/cases/`), and then run `signoff run` on each configuration in `signoff/`:

    make test

`.ci/run` installs what is missing, prints `signoff/pending` and calls `make test`.

## Tools

The project needs `signoff`, the sign-off command installed on the team's machines. It runs the benches at the corners of the specification, with fixed-seed mismatch where matching matters, and holds every figure to its limit. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which is the one list of what is not met or not built yet.

Other tools: ngspice 45 with XSPICE d_cosim, Verilator 5 (through ngspice's vlnggen), xschem 3.4, Magic 8.3 with the kit's device generators, KLayout's Python module (in `$PYTHON_EXE`, by default /opt/eda/bin/python3), Tcl 8.6, and the IHP SG13G2 kit under `PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | the converter top (hand-written), the DAC array with the Tcl script that types it out, and the control's co-simulation subcircuit |
| `rtl/` | the conversion control in SystemVerilog and its co-simulation top |
| `layout/` | the comparator's Magic layout script, its picture script and the LU.b and wide-metal measurement |
| `benches/` | sign-off benches (plain ngspice decks), the script that picks their worst figures and, under `design/`, design runs outside CI |
| `signoff/` | the sign-off configurations (the converter of kind models, the drawn comparator of kind analog), the locked limits and the pending list |
| `tests/` | the cases of the project's own measurements and the planted faults |
| `doc/` | design notes, the design review and the notes on design failures |

## CPU time

In the sign-off run of commit 3bc2399 on 8 cores the whole `.ci/run` took 26.0 min of wall time and 129 min of CPU. The whole-converter benches took most of it: each convert run about 14.7 min and each ripple run about 18.2 min on one ngspice thread, 99 min for the three corners of both. The 30 offset samples took 26 min, the four decision runs 5 min, and the drawn comparator's configuration with its two faults about 1 min. On a machine with 2 cores the same run needs at least 65 min. The whole-converter benches are given 40 min each in `signoff/caurel.toml`, above signoff's default of 30.

There is no feedback amplifier and no self-biased block in the macro, so no stability or start-up row applies.
