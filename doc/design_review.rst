Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases by hand with the kit's numbers and reported
only faults they could show. A second review of the plan added cases S1 to S3. Every fix below is
in the plan or in the design, and each row names the test or run that covers it. Cases P1 to P4
come from a review of the macro floorplan by a reviewer who saw only the requirements, the
plan and the floorplan note. Cases A1 to A14 come from a review of the built converter, made by
reading its netlists, benches, model and datasheet, and C1 to C5 from a review of the plan's
later steps by a reviewer who saw only the requirements and the changed plan. Cases V1 to V6
come from a review of the changed plan for the ends of the range (gate buffers on VREF, wider
drivers and input switch, longer top-switch PMOS, the new rows) by a reviewer who saw only the
requirements and that plan and worked by hand. The rows below
hold those that the work on the ends of the range covers. The others wait for the steps that
the plan gives them (the drawn DAC, the calibration mode, the lean control and the drawn macro)
and stand in ``signoff/pending``. Where a test does not exist yet, the row says so and the part
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss, 1.08 V, -40 C, input at the centre of code 144 after a conversion that left the N halves
       at ground and VREF. Minimum-length input switches sit below threshold, a 64-unit half stalls
       near 0.41 V after 50 ns and the code is about 7 LSB off, depending on the previous code.
     - blocks codes, risks SNDR
     - Input switch length chosen from a conductance sweep against L at slow_cold, sized for
       0.5 LSB settling from either rail in 40 ns and R_on C at most 0.5 ns at slow_cold.
     - Switch sweep (``make switch-sweep``), track settling in the sampling run (``make sampling``),
       convert bench at slow_cold with mid-scale inputs after end-of-range codes, and the
       model's track-error block run at every corner.
   * - R2
     - Every driver is an inverter with one input, so at the start state 255 of 256 units sit at
       VREF, the top plates go to about 1.06 V and every DOWN step is common mode.
     - blocks codes
     - Cells of halves that start at ground invert D first (``dac_cell_ground``), so one DOWN line
       moves both halves of a pair.
     - Convert bench at every corner.
   * - R3
     - With INP on TOPP and the bit taken from Q, the centre of code 252 gives bit 7 = 0 and the
       code ends at 0 or 3.
     - blocks codes
     - INP is TOPN and INN is TOPP. Q high sets the bit and selects DOWN_N[j]. The model will use
       the same convention.
     - Convert bench inputs near both ends, and the agreement bench, in which the model with
       the same convention matches the transistors' codes at every corner.
   * - R4
     - Bit 0 is registered on the same edge at which DOUT loads the SAR register, so DOUT[0] is
       stale and the centre of code 145 reads 144.
     - risks codes (hidden)
     - DOUT takes SAR[7:1] and DECISION directly at rise 0.
     - Convert bench (error of 0 at typical) and the logic bench's codes across the range.
   * - R5
     - d_cosim starts every output at 0, and VALID could pulse at the first cycle 0 after reset
       with DOUT at its reset value, so the ripple bench would count a code 0.
     - risks supply ripple, codes
     - RST_N through a synchroniser, SAMPLE high and VALID low in reset, VALID only after a complete
       conversion, benches hold RST_N low for more than three cycles and count from the first VALID.
     - Ripple and convert benches, the Icarus reset test (no unknown output after one clock in
       reset) and the logic bench's reset in every cycle of a conversion.
   * - R6
     - PD in cycle 5 keeps the comparator firing, and on exit the control resumes at cycle 5 with
       floating top plates.
     - minor
     - CMP_CLK = not CLK and CMP_EN and not PD. PD forces QB high and Q low. PD exit restarts at
       cycle 0 and VALID waits for a whole conversion.
     - Decision bench PD pulse, and the logic bench's PD at seeded times in every cycle.
   * - R7
     - At the operating point the symmetric NAND latch solves to Q = QB = VDD/2, so a delay to Q
       crossing VDD/2 reads near zero, or Q never moves after PD.
     - risks decision time
     - The decision bench pulses PD, sets the latch with a decision at the opposite overdrive, then
       times the next decision at 1 mV, for each polarity, and prints the worse one.
     - Decision bench.
   * - R8
     - With the clock low the tail is off, and with it high and balanced inputs the operating point
       is metastable, so a plain .noise run of the comparator means nothing.
     - minor
     - .noise on a copy of the comparator held in its integration phase with the latch pair open,
       integrated over the integration time and labelled an estimate.
     - The model's noise block run at every corner (0.25, 0.20 and 0.29 mV at typical,
       slow_cold and fast_hot), after a check that the kit's MOS and rppd models make noise
       in ``.noise`` here.
   * - R9
     - A 2.0 Vppd tone spans all 256 codes, so an offset clips one peak. The review model gives
       45.7 dB at 12 mV, while a mismatch-free model reads 49.3 dB.
     - risks SNDR
     - Offset designed for 2.5 mV sigma. The model bench also prints the SNDR at a 7.5 mV offset,
       and the datasheet shows SNDR against offset.
     - Offset bench, and the model bench's ``sndr_offset_db`` at every corner, in the
       generated results table. The datasheet shows SNDR against offset.
   * - R10
     - About 100 whole-converter conversions a sign-off run at 0.5 to 1.5 min each may pass the
       30 min time-out of a run.
     - risks CI
     - One conversion is timed on the first typical convert run and recorded in the README.
       Circuit faults are aimed at short benches.
     - Recorded conversion time and CI run time in the README.
   * - R11
     - A pair of 3.4 um2 gives about 3.1 mV sigma and fails the 3 mV stretch row in most 30-sample
       runs.
     - minor
     - Input pair W x L at least 5 um2 with L at least 0.5 um (2.5 mV design point).
     - Offset bench, 30 samples at typical.
   * - S1
     - The top-plate switches work at VX = 0.70 V, where a gate conducts worst at slow_cold. With an
       8 ns path a 2 MHz, 1 V peak input puts about 100 mV across the switch and about -44 dBc of
       third harmonic, which a model that takes only the input switch's error would miss.
     - risks SNDR
     - The top switches get a time constant and linearity budget at slow_cold. The model must take
       the track error from a transient run of the whole sampling network (top switches and the
       previous DAC state included), at the test frequency.
     - Top switch budget in the DAC design note, and the model's track-error block run, a
       transient of both arrays, the top switch, the phase generator and VX at the test
       frequency with changing previous DAC states. It puts the third harmonic at -56.9 dBc at
       slow_cold, within the budget, and leaves 0.71 mV rms of the slow_cold error
       unmodelled, which stands in ``signoff/pending``.
   * - S2
     - PD rising 1 ns after rise 8 with an input of code 131 forces Q low at once, while a PD that
       reaches the control through a synchroniser arrives after rise 0, so DOUT reads 128 and VALID
       rises for a cut conversion.
     - risks codes, PD is specified
     - PD resets the control as RST_N does, asserted asynchronously and released through the
       synchroniser.
     - The logic bench (PD at seeded times in every cycle with DECISION forced low, and this
       case), and the control fault, which takes PD through the synchroniser only and fails
       65 of its 580 checks.
   * - S3
     - The offset and decision rows are marked extracted, but the configuration is of kind models,
       which judges schematics. A drawn comparator 40 % slower than its schematic, or with an LVS
       error, would pass every row.
     - risks decision time, offset
     - The drawn comparator gets a configuration of kind analog that judges decision_time and both
       offset rows on the extracted netlist, with DRC and LVS, at the same limits and corners.
     - ``signoff/comparator.toml`` (kind analog) holds the drawn comparator to zero DRC errors,
       an LVS match and the decision row on its extraction, and the comparator's layout key in
       ``signoff/caurel.toml`` makes the locked decision, offset and whole-converter benches
       simulate that extraction.
   * - F1
     - The decision bench timed its decisions at +1.24 mV and -0.78 mV at the plate (slow_cold),
       not at 1 mV, because the common-mode step after sampling leaves about 0.2 mV of difference
       on the floating plates.
     - risks decision time
     - A first run to the second timed edge reads the plate at both timed edges, and the bottom
       steps are solved so that each timed decision sees exactly 1 mV. The bench prints the
       levels and fails if either is more than 2 % off.
     - Decision bench (``plate_rise_mv``, ``plate_fall_mv``; 1.000 and -1.000 mV at slow_cold).
   * - F2
     - The whole-converter benches start the top plates at VX with the bottoms at the start
       state, so the first tracking phase pumps VX to about 0.73 V, which relaxes over about
       1.5 us. The comparator's common mode falls from 0.645 to 0.620 V across the slow_cold
       convert run. A power-up does the same.
     - minor, sets the wake-up time
     - The benches are kept, because they show what a power-up does. VX settling after power-up
       and after PD exit is measured for the datasheet's wake-up time.
     - Wake-up design run (``make wakeup``), recorded in the sampling network note, section
       Wake-up.
   * - F3
     - The wire loads assumed a 150 x 150 um macro with the core spread over it, while the VREF
       decoupling alone takes 16,400 um2.
     - minor
     - The macro floorplan note sketches a 192 x 170 um macro with the blocks sized from their
       device areas, and the estimated wire loads of ``spice/caurel.spice`` follow its routes.
     - Convert and ripple benches at every corner, on the new loads.
   * - D1
     - In kind analog every cell that a row's bench holds needs a layout, and the decision deck
       also holds clock_buffer and top_switch, so a kind-analog decision row on it could never
       pass.
     - blocks sign-off of the drawn comparator
     - The drawn comparator's configuration has its own short deck with the comparator and kit
       parts only (kit buffers for the clock and PD, plates of cap_cmim fed through rppd, a kit
       flip-flop as the load).
     - ``benches/comparator_decision.sp`` in ``signoff/comparator.toml``.
   * - D2
     - Once the comparator has its layout key, the benches simulate the extraction of the layout
       script, so a fault patched into the schematic alone moves no figure and only breaks LVS.
     - risks the fault check
     - The comparator's sizing fault (the input pair entered ten times too wide) is made in the
       layout script and the schematic alike. LVS still matches, and its extracted delay is
       3.71 ns at slow_cold, between the 2.5 ns limit and the 12 ns give-up, with 2.34 and
       1.80 ns at typical and fast_hot.
     - The comparator fault of ``signoff/comparator.toml``, caught by its decision row.
   * - D3
     - Both DAC sides use the one array, so a half with one unit too few costs about 2 dB of
       SNDR and would not fail the 46 dB row.
     - risks the fault check
     - The DAC fault must be large by construction (dropping the 1-unit halves gives about
       40 dB), with the faulted SNDR recorded at each corner first.
     - The DAC fault of ``signoff/caurel.toml`` (the weight loop stops before the 1-unit
       halves), caught by the SNDR row at 40.99 to 41.37 dB in the sign-off runs of 54fc491 and b99e36c.
   * - D4
     - The worst-picks of the benches (convert's error of eight codes, the decision bench's worse
       polarity, the ripple bench's code spread) had no tests, so a pick that kept the last value
       or lost a sign would pass unnoticed.
     - risks every code and decision row
     - The picks moved into ``benches/figures.tcl``, which every such bench runs after its deck.
       It fails on a missing, repeated or garbled value.
     - ``tests/figure_cases.tcl`` on ``tests/cases/figures`` (worst first and last, both signs,
       too few and too many values, garbled and empty logs), run by ``make test`` before the
       sign-off.
   * - D4, rules
     - The project's own measurement of LU.b and the wide-metal spaces picks a largest distance
       and a smallest space, and would pass a layout whose wide lines it never found.
     - risks latch-up and metal spacing
     - ``layout/rules.py`` prints every figure with the count of areas and wide lines it found,
       exits 1 on a broken rule and 2 on an input it cannot read.
     - ``make rules-test`` (26 cases on generated layouts of known answer: ties at known
       distances, wide lines at known spaces in both orders, the 10 um and TopMetal2 classes,
       missing, empty, garbled and wrong-kit inputs) and ``make rules`` on the drawn comparator,
       both run by ``make test`` before the sign-off.
   * - P1
     - The floorplan gave each array as 257 units in 28 x 28 um, but at the 1.75 um pitch a 28 um
       side holds 16 x 16 = 256 units, and the plan has 256 a side (two halves of 1 to 64 and
       the dummy pair).
     - minor
     - The floorplan note gives 256 units a side, as ``spice/dac_array.spice`` has.
     - Reading of the array netlist (256 ``dac_unit`` instances a side).
   * - P2
     - The 32 bottom-plate nets had no wire load. A 64-unit half spans at least 112 um of strap,
       22 fF on its 139 fF, and a single unit sits at least 14 um from its cell, 2.8 fF on its
       2.17 fF. A switch sized to its 0.5 ns R_on C budget on the bare units would then reach
       0.58 ns at slow_cold.
     - minor
     - The array's generator types out a load on every bottom plate (14 um plus 1.75 um a unit
       at 0.2 fF/um, 25 fF on a 64-unit half). With them the sampling run's input track lag
       at slow_cold reads as 0.52 ns against the 0.5 ns budget (0.45 ns before). That budget
       stands for a third harmonic below -56 dBc, whose part of the lag is not separated yet,
       so the case stands in ``signoff/pending``.
     - Convert and ripple benches at every corner, with the loads in the array. The sampling
       run at the corner crossings (``make crossings``). The model's track-error block run,
       which puts the third harmonic at -56.9 dBc at slow_cold.
   * - P3
     - The control's upper edge is the analog row's lower edge, so the top plates sit within
       8 um of its switching nets. 3.6 fF of coupling from a net that holds one level at the
       sampling instant and another during the decisions (CLK_LOGIC, TRACK, DRIVE, the DOWN
       lines) is 1 LSB of offset on a 617 fF plate, and the ``cw_`` loads to ground cannot show it.
     - minor
     - A 4 um grounded shield strip along the row's lower edge under the arrays and the
       comparator, and the DOWN and phase lines routed up in the channels beside the arrays,
       never under an array or the top switch.
     - Not simulated. It waits for the macro's layout and extraction.
   * - P4
     - The floorplan note said every signal route is shorter than 120 um, while its own table
       gives 195 um for the phase lines and 238 um for each top plate.
     - minor
     - The note gives the longest routes.
     - Reading of the floorplan note.
   * - X1
     - At ff, 1.08 V and 85 C the DAC drivers' pull-down NMOS lose gate drive while the
       pull-up PMOS from VREF keep theirs, so the fall time constant of a 64-unit half is
       0.146 ns against 0.102 ns for the rise. At the end-of-range patterns the comparator's
       common-mode kick becomes a 1.86 mV difference (budget 1 mV), and 4 of 24 decisions at a
       1.5 mV residue come out wrong.
     - risks codes at a crossing
     - Mended. Every driver gate now swings from ground to VREF (a two-inverter buffer on VREF
       on each DOWN line and on DRIVE, the inverter of dac_cell_ground on VREF) and the pull-up
       wells sit on VREF, so VDD sets neither rail (note on DAC driver gates at the reference
       level). The convert bench at that crossing reads all eight codes exactly.
     - Kickback run at eight corners and skews (row C4), convert bench at ff, 1.08 V, 85 C
       (``signoff sim benches/design/design.toml convert --corner fast_hot_low_vdd``).
   * - X2
     - At the same crossing the end-of-range patterns leave 2.4 to 3.0 mV of static plate
       offset before any decision, against 0.1 to 0.3 mV elsewhere.
     - minor
     - Found and partly mended (rows A1 and C3). The top switch's PMOS leak off the high plate.
     - Plate offset design run (``make plate-offset``).
   * - D5
     - The measurements written with the model and the flow pick a largest, fit or read a
       report: the agreement's largest code difference, the SNDR, the regeneration time
       constant, the noise integration, the track fit, the flow's slack, violations and
       power, and the model's parameter file. A pick that kept the last value, a one-sided
       density taken as two-sided, or a truncated report read as clean would pass unnoticed.
     - risks SNDR, agreement, slack
     - Each has short cases of known answer, unequal values in both orders where it picks, and
       missing, garbled or truncated inputs that must fail.
     - ``make test`` before the sign-off: ``figure-cases`` (agreement), ``sndr-test`` (19
       pytest cases), ``fits-test`` (126 cases, a factor of the square root of 2 in the noise
       integration among them), ``flow-test`` (30 cases, worse corner first and last),
       ``model-test`` (39 cases) and ``logic-test`` (20 cases).
   * - M1
     - A command bench gets no start-up file, so ngspice ran the first block runs without the
       kit's OSDI models, warned ``Unknown model type psp103va - ignored`` and printed
       figures of a circuit with no transistor.
     - blocks every model figure
     - Each script writes its own start-up file with the OSDI models and fails on that
       warning (note on kit models missing in a command bench).
     - The block runs and the agreement bench at every corner. The noise check also reads
       the MOS drain noise as 0.86 of 4kT gm, which needs the devices.
   * - M2
     - With zero delays in the logic bench, the control fault that takes PD through the
       synchroniser raised VALID for zero time at rise 0, and the case of S2 passed it.
     - risks the logic bench
     - The bench checks every output against its reset value after each rising edge while PD
       or RST_N is held (note on the VALID pulse of zero width).
     - The control fault of ``signoff/caurel.toml``.
   * - M3
     - At slow_cold the input switches are weakest at mid-supply, so the lag peaks near zero
       input (0.5 ns against 0.1 ns at 0.5 V). A lag law with a constant and a square term
       left 1.1 mV rms of the track run unexplained and put the third harmonic at -55.9 dBc,
       and the model's SNDR there was optimistic by that error.
     - risks SNDR at slow_cold
     - A fourth-order term and 24 samples in the track run. The residual is 0.71 mV rms
       (0.09 LSB) and the third harmonic -56.9 dBc. The rest is sharper than the law can
       follow and stands in ``signoff/pending``.
     - The model bench at slow_cold (``track_fit_rms_mv``, ``third_harmonic_dbc``), and
       ``fits-test`` cases of known constant, square and fourth-order lag of either sign.
   * - P5
     - The floorplan sized the control from a Yosys mapping (2259 um2 of cells). The routed
       control has 2785 um2, and at 75 % utilisation it needs about 3710 um2 against the
       3016 um2 of its 52 x 58 um block.
     - minor
     - Not mended yet. The control needs about 64 x 58 um when the macro is drawn. The case
       stands in ``signoff/pending``.
     - The flow bench (cell area in its report) and the macro floorplan note, section Routed
       control.
   * - A1, C3
     - At code 0 or 255 one top plate starts the conversion near 1.04 V beside PMOS top switches
       whose gates and wells sit at VDD. At ff, 1.08 V, 85 C their subthreshold current moves
       2.4 to 3.0 mV onto the plate difference before the first DAC step. The budget is 0.3 mV
       for the end-pattern plate offset less the mid-scale one, read before the last decision,
       at every corner and crossing.
     - risks codes near the ends at a crossing
     - The across and VX PMOS take L = 0.25 um, which leaks a quarter as much per unit of
       slow_cold conductance, and the across switch has odd finger counts. The figure fell from
       2.73 to 0.78 mV at ff, 1.08 V, 85 C and from 1.05 to 0.34 mV at sf, 1.08 V, 85 C, and is
       0.13 mV or less at the ten other corners. Five recorded attempts (note on top-plate
       leakage at the ends of the range) leave those two above the budget. A scratch copy with
       VX at 0.65 VREF meets it everywhere, which moves the comparator's common mode and needs
       its own review. The case stands in ``signoff/pending``.
     - Plate offset design run at twelve corners (``make plate-offset``).
   * - A2, C4
     - Near the ends one array holds the comparator's kick on NMOS pull-downs with gates at VDD
       and the other on PMOS pull-ups driven from VREF, so supply and process skew turn the
       kick into a difference: 1.86 mV and 4 wrong decisions of 24 at ff, 1.08 V, 85 C, up to
       2.6 mV and 6 of 16 wrong at fs, 1.32 V, -40 C.
     - risks codes at crossings and skews
     - Driver gates from VREF on both rails (row X1), pull-up wells on VREF, drivers three times
       wider (0.12 um of NMOS a unit) and the PMOS ratio of 2.8 set between fast_hot and fs at
       1.32 V, -40 C, the worse skew. The kickback testbench reads at most 0.73 mV at the end
       patterns and no wrong decision at eight corners (typical, slow_cold, fast_hot, ff 1.08 V
       85 C, sf 1.08 V at -40 and 85 C, fs 1.32 V at -40 and 85 C). The part that does not scale
       with width (about 0.78 mV at fs, 1.32 V, -40 C) is not explained.
     - Kickback design run at the eight corners (``make kickback``), recorded in the note on
       DAC driver gates at the reference level.
   * - A3
     - The ripple row's input sits at a code centre, 3.5 mV at the plate from either
       transition, in a netlist without mismatch, so the row can hardly fail, and nothing
       shows supply ripple near the ends of the range.
     - risks supply ripple, hidden
     - The ripple deck with its input on the transition 252 to 253 and on 127 to 128, placed
       where a bisection without ripple in the same run finds it, on five fixed-seed mismatch
       samples at fast_hot_low_vdd and slow_cold. The datasheet's sentence on supply noise now
       says what these runs show.
     - Design run ``make ripple-transitions`` (20 runs), recorded in the note on corner
       crossings, section Ripple on a code transition.
   * - A4
     - VREF up before VDD, or VDD dropping with the reference up, forward-biases p+ on VREF in
       wells tied to VDD and back-powers the logic rail.
     - risks the chip's power-up
     - The pull-up PMOS of the drivers now have their wells on VREF. The supply-order run
       reads what remains (the input switches and the inputs), among its cases VDD's source at
       0 V with VREF at 1.0 V and the input at its full-scale peak, and the datasheet states
       the rule that VREF and the inputs stay at most 0.3 V above VDD.
     - Supply-order design run (``make supply-order``), its table generated into the
       datasheet, section Supply order.
   * - A5
     - The model's DAC weights are unit counts and its top parasitic an estimate, so a routing
       effect of the drawn array would not reach the SNDR.
     - risks SNDR once drawn
     - Planned with the drawn DAC: the block run measures each half's charge on the
       extracted array. Stands in ``signoff/pending``.
     - Not built yet.
   * - A6
     - The control takes 120.6 uW of the macro's 141.8 uW.
     - minor, figure of merit
     - Planned with the lean control (at most 40 uW). Stands in ``signoff/pending``.
     - Not built yet.
   * - A7, A8
     - An integrator cannot size the reference buffer or the input driver from the datasheet,
       and the datasheet gave PD and reset latencies and figures that the RTL and the runs do
       not bear out.
     - minor, documentation
     - The datasheet now gives the supply-order rule, the input range with over-range
       behaviour, the power-down current, and the latency from a reset or PD release in
       cycles with the clearing of DOUT (A8). Its results table, the README's and the model
       note's are generated by ``doc/results.py`` from one named sign-off run, so the SNDR at
       7.5 mV can no longer be copied three ways. The rest of A7 is planned with the drawn
       macro and stands in ``signoff/pending``.
     - Datasheet sections from the recovery and supply-order runs; the latency from the
       logic bench's sign-off row, which checks the first VALID at the thirteenth edge after
       each release; the tables from ``make results`` on the sign-off run they name.
   * - A9
     - The model has no kT/C term and leaves 0.71 mV rms of the slow_cold track error
       unexplained.
     - minor, SNDR about 0.1 dB optimistic at slow_cold
     - The model draws kT/C on each top plate at every sampling instant at the corner's
       temperature, with the figure at each corner in the model note. The track residual is
       not closed by a closer law and stands in ``signoff/pending``; the SNDR on transistors
       beside the model shows what the model leaves out.
     - The model bench at every corner (``ktc_input_uv``, ``track_fit_rms_mv``), the model
       cases ``ktc_fraction`` and ``below_absolute_zero``, and the design run
       ``make sndr-transistors``, recorded in the model note, section SNDR on transistors.
   * - A10
     - No bench drove the input beyond full scale, where one top plate rises above VDD at
       1.08 V.
     - risks codes after over-range
     - Project rows from the recovery testbench: an input 10 % beyond each end gives 255 and
       0, and the mid-scale conversion after both is within 1 LSB. The plate offset run reads
       11.5 mV of leakage for an input 20 % beyond the range at ff, 1.08 V, 85 C, against a
       residue of about 180 mV, so the code still saturates.
     - ``recovery`` bench, rows ``overrange_high``, ``overrange_low`` and
       ``overrange_recovery``.
   * - A11
     - No row read the comparator's common mode, and a copy with VX a tenth higher passed
       every locked row.
     - risks decision time, offset
     - Project rows on the lowest and highest common mode at every decision edge of the
       convert bench, within 0.5 to 0.7 V.
     - ``convert`` bench, rows ``comparator_cm_low`` and ``comparator_cm_high``.
   * - A12
     - No run showed that the drivers move only after the input switches have opened.
     - risks codes
     - A project row on the smallest time from the input switches off to the first driver on,
       at least 50 ps, over the eight sampling instants of the convert bench.
     - ``convert`` bench, row ``switch_driver_order``.
   * - A13
     - The switch across the top plates had no run that needed it, and it is the main leakage
       path of A1.
     - minor
     - Kept. Without it the sampling run's top-plate track error at slow_cold is 26.4 mV
       (2.10 ns) against 2.26 mV (0.18 ns) with it. Widening the VX switches to the same time
       constant needs 3.3 times the gate area on TOP and TOP_B and gains about 0.1 mV of
       leakage. The convert bench with five fixed-seed mismatch samples gave the same codes
       with and without it in the nominal run and samples 1 to 4. Sample 5 was one code low
       with it and exact without, which the changed draws of the comparator's devices can
       explain as well, so the run shows neither worth nor harm.
     - Sampling design run and the convert bench with five mismatch samples, each on a copy
       without the switch, recorded in the description of the sampling network and DAC,
       section The across switch.
   * - A14
     - Only LVS checked the S-R latch's power-down reset, and the power-down current was in no
       row.
     - minor, PD is specified
     - Project rows from the recovery testbench: DECISION low at the end of PD after a
       conversion that left it high, the analog current with PD asserted and CLK running at
       most 5 uA, and the first code after release within 1 LSB.
     - ``recovery`` bench, rows ``power_down_latch_reset``, ``power_down_current`` and
       ``power_down_recovery``.
   * - C1, C2
     - Calibration through SAMPLE alone would close the input switches with the top plates,
       and a calibration right after reset would run before VX has settled.
     - risks calibration
     - Planned with the calibration mode. Stands in ``signoff/pending``.
     - Not built yet.
   * - C5
     - Drawn leaves lose their wire loads, and one drawn array serves both sides, so no bench
       would hold coupling between blocks.
     - risks codes once drawn
     - Planned: the estimates of the routes between blocks stay until the macro is drawn.
       Stands in ``signoff/pending``.
     - Not built yet.
   * - E1
     - The fixture's output-load flip-flops sat on the bench's VDD branch, so the convert
       bench's analog power counted about 2.3 uW of the chip's logic.
     - minor, conservative
     - The loads have their own current probe, and the convert bench leaves it out.
     - ``convert`` bench, ``power_mw``.
   * - V1
     - By hand with minimum-length thresholds plus slow, cold and body shifts, the input switch
       at ss, -40 C, 1.06 V sits in weak inversion for inputs of 0.40 to 0.63 V, with R_on C of
       4 to 33 ns, an error that the model would not see.
     - reported as risks SNDR
     - None, because simulation does not bear it out. The switches have L = 0.35 um, where the
       kit's thresholds are lower than at minimum length. The switch sweep gives at least
       58 uS/um at slow_cold over 0.1 to 1.1 V, and the sampling run reads an input track lag
       of 0.381 ns at slow_cold and 0.435 ns at 1.06 V. The model's track block run carries
       that error into the SNDR.
     - Switch sweep (``make switch-sweep``), sampling run, the model's track block run.
   * - V2
     - By hand, the top switch's differential time constant at slow_cold is 0.25 to 1.4 ns
       against 0.2 ns.
     - minor
     - None, because simulation does not bear it out: the sampling run reads 0.18 ns at
       slow_cold.
     - Sampling run at slow_cold (``make sampling``).
   * - V3
     - DRIVE now passes a gate buffer that DRIVE_B does not. At the sampling edge DRIVE_B turns
       a driver on first, so the order row measures the undelayed signal, while at the restart
       of tracking the delayed DRIVE may keep the pull-downs on after the input switches close
       and pull the inputs through them. No row read that edge.
     - risks codes and input current
     - A project row on the smallest time from the last driver off (DRIVE below 10 % of VDD and
       DRIVE_B above 90 %) to the input switches on (TRACK above 10 % of VDD or TRACK_B below
       90 %), at least 50 ps at every corner, over the eight restarts of tracking in the
       convert bench.
     - ``convert`` bench, row ``driver_switch_release``, and its picks in ``figure-cases``.
   * - V4
     - With VDD up, VREF still at 0 V and an input at 1.1 V, the tracking bottom plates
       forward-bias the pull-up drains into their wells, which now sit on VREF, with a few mA,
       a latch-up trigger that the supply-order rule against VDD allowed.
     - minor, power-up only
     - The supply-order run gains that case, and the datasheet rule now keeps the inputs at
       most 0.3 V above VREF as well as above VDD.
     - Supply-order design run (``make supply-order``), case ``reference_off``.
   * - V5
     - The 1-unit halves would have 0.12 um driver NMOS, below the 0.15 um minimum.
     - minor
     - None needed. The cells take the larger of 0.15 um and 0.12 um a unit, so the 1-unit
       halves have 0.15 um NMOS and 0.42 um PMOS.
     - Reading of the cell netlists.
   * - V6
     - The plate offset misses its budget at ff 1.08 V 85 C and sf 1.08 V 85 C, and the kick
       error allowed at the same crossing could add to it against the 1.5 mV residue.
     - minor
     - The misses stand in ``signoff/pending`` with their figures. The convert bench at
       ff, 1.08 V, 85 C, which holds both effects, reads every code exactly. A residue check
       with the static offset left in place was not run.
     - Plate offset design run, convert bench at ``fast_hot_low_vdd``.
