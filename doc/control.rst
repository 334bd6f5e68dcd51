Conversion control
==================

The conversion control, ``sar_control`` in ``rtl/sar_control.sv``, runs one
conversion every ten clock cycles. It holds the sampling phase for cycles 0
and 1, enables the comparator clock for cycles 2 to 9, walks the SAR register
down from bit 7 to bit 0 and presents the code with a one-cycle ``VALID``.
The same RTL goes through the stock sg13g2 flow and, compiled by Verilator,
runs inside ngspice through ``d_cosim`` in the whole-converter testbenches.

Ports
-----

=========== ===== ==========================================================
Port        Dir   Description
=========== ===== ==========================================================
CLK         in    40 MHz conversion clock
RST_N       in    reset, active low, asserted asynchronously
PD          in    power-down, acts as a reset while high
DECISION    in    comparator S-R latch Q, high when the input is above the
                  level under test
SAMPLE      out   high while the input is tracked
CMP_EN      out   enables the comparator clock
DOWN_P[6:0] out   pulls the P-side half that starts at VREF to ground and the
                  N-side half that starts at ground to VREF
DOWN_N[6:0] out   the mirror of DOWN_P
DOUT[7:0]   out   offset binary code
VALID       out   high for cycle 0 after each complete conversion
=========== ===== ==========================================================

``DOWN_P[j]`` and ``DOWN_N[j]`` move halves of 2^j units, so index 6 follows
bit 7 and index 0 follows bit 1.

Timing
------

Cycles are numbered 0 to 9 from the rising edge that starts a conversion. The
comparator decides on falling edges 2 to 9, bits 7 down to 0, and the control
reads ``DECISION`` half a cycle later.

=============== =============================================================
Edge            Action
=============== =============================================================
rise 0          ``DOUT`` takes ``{DOWN_N[6:0], DECISION}``, ``VALID`` rises
                if the conversion just finished was complete, ``SAMPLE``
                rises, ``CMP_EN`` falls, every DOWN line clears
rise 1          ``VALID`` falls
rise 2          ``SAMPLE`` falls and ``CMP_EN`` rises, with every DOWN line
                at 0 (midscale start state)
rise 3 to 9     the decision of the previous falling edge sets
                ``DOWN_N[9-k]`` when high or ``DOWN_P[9-k]`` when low, at
                rise k
=============== =============================================================

A DOWN line once set stays set until the next rise 0. Bit 0 is never
registered, because it is decided at fall 9 and goes straight to ``DOUT[0]``
on the edge that loads ``DOUT``. A registered bit 0 would be one conversion
late on that edge.

Registers
---------

=============== ====== ======================================================
Register        Bits   Contents
=============== ====== ======================================================
release_sync    2      synchroniser for the release of RST_N and PD
cycle           4      cycle of the conversion, 0 to 9, held at 9 in reset
SAMPLE, CMP_EN  2      phase outputs
DOWN_P          7      bits found clear
DOWN_N          7      bits found set, read as SAR[7:1]
DOUT            8      output code
started         1      set at the first rise 0 after release
VALID           1      output strobe
=============== ====== ======================================================

Yosys (``read_slang``, ``synth``) maps the design to 32 flip-flops and about
57 gates.

Reset and power-down
--------------------

``RST_N`` low or ``PD`` high clears the control at once. Both are released
through the same two flip-flops, so the second rising edge after release is
still in reset and the third is rise 0 of the first conversion. ``VALID``
first rises at the thirteenth rising edge after release, ten cycles after that
rise 0, because the conversion in progress at reset or power-down entry was
cut and the first one after release must be complete.

While in reset or power-down the outputs are:

========== =====
Output     Value
========== =====
SAMPLE     1
CMP_EN     0
DOWN_P     0
DOWN_N     0
DOUT       0
VALID      0
========== =====

``PD`` clears the control asynchronously rather than through the synchroniser
alone. The comparator's latch reset forces ``DECISION`` low as soon as ``PD``
rises, so a control that kept running for two more edges could finish a
conversion with its last bits forced low and still raise ``VALID``. An example
is ``PD`` rising 1 ns after rise 8 with an input at code 131.

When ``RST_N`` is low from time zero, a simulator sees no falling edge on the
reset net, so the outputs hold their initial values until the first rising
``CLK`` edge applies the reset. Icarus shows them as unknown until then.

Co-simulation
-------------

``rtl/sar_cosim.v`` wraps ``sar_control`` with one input and one output
vector, because vlnggen reorders ports. ``d_cosim`` connects the first node of
each port list to the highest bit of its vector, so the node lists in
``spice/sar_control.spice`` follow the tables below from top to bottom.

============ ==========
d_in bit     Signal
============ ==========
3            CLK
2            RST_N
1            PD
0            DECISION
============ ==========

============ ==============
d_out bits   Signal
============ ==============
24           SAMPLE
23           CMP_EN
22 to 16     DOWN_P[6:0]
15 to 9      DOWN_N[6:0]
8 to 1       DOUT[7:0]
0            VALID
============ ==============

The subcircuit ``sar_control`` in ``spice/sar_control.spice`` has the pins
``VDD VSS CLK RST_N PD DECISION SAMPLE CMP_EN DOWN_P6 .. DOWN_P0 DOWN_N6 ..
DOWN_N0 DOUT7 .. DOUT0 VALID`` and contains:

- an ``adc_bridge`` on each input, switching at vdd/2 with 10 ps delays,
- the ``d_cosim`` instance with a 100 ps output delay as the clock-to-output
  time of the flip-flops,
- a ``dac_bridge`` on each output, 0 to {vdd} with 100 ps edges,
- a kit buffer on each output, supplied from ``VDD`` and ``VSS``,
- a kit ``sg13g2_dfrbp_1`` whose data input loads ``DECISION`` as the
  synthesised control will.

========================= ===============
Outputs                   Buffer
========================= ===============
SAMPLE, DOWN_P, DOWN_N    sg13g2_buf_4
CMP_EN, DOUT, VALID       sg13g2_buf_1
========================= ===============

``d_cosim`` starts every output at 0 and evaluates the RTL only when an input
changes. The outputs therefore stay at 0, with ``SAMPLE`` low, until the first
rising ``CLK`` edge in reset. In the smoke test below ``SAMPLE`` crossed 0.6 V
0.28 ns after that edge. Testbenches hold ``RST_N`` low for at least three
cycles and count codes from the first ``VALID``.

The shim that vlnggen builds keeps its copy of the last outputs in a static
variable shared by every instance, so a deck must hold exactly one control.

Building the library
--------------------

``make cosim`` builds ``build/cosim/sar_cosim.so`` with
``ngspice vlnggen rtl/sar_cosim.v rtl/sar_control.sv`` (absolute paths), run
inside ``build/cosim``. vlnggen names the library after the first argument
that ends in ``.v``, which is why the wrapper is a ``.v`` file. It exits with
status 0 even when Verilator fails, so the target removes the old library
first and then checks that a new one was written.

The model line names the library as ``"$ROOT/build/cosim/sar_cosim.so"``.
The sign-off tool replaces ``$ROOT`` with the project root. ngspice itself
expands an environment variable in an ``.include`` path but not in a model
parameter, and a library that fails to load only prints a message and leaves
every output at 0. A testbench that never sees ``VALID`` must fail.

Smoke test
----------

``benches/design/control_smoke.sp`` runs the subcircuit alone at tt, 1.2 V and
27 C. ``CLK`` comes through 50 ohm with 200 ps edges, ``RST_N`` is released
after four rising edges, and a comparator stand-in compares a fixed input
against the level set by the DOWN lines and latches the result in a kit
flip-flop on the falling edge. It prints ``code = N`` for the first two
``VALID`` strobes and exits with status 1 when a strobe is missing or a code
differs. It is a development check and carries no sign-off row. Because
ngspice does not expand ``$ROOT`` in the model line, ``make control-smoke``
runs it from copies of the testbench and the subcircuit in
``build/control_smoke`` with the path filled in.

=============================== =============
Case                            Result
=============================== =============
input at the centre of code 131 code = 131
input at the centre of code 44  code = 44
transient CPU, 690 ns           15.0 s
transient CPU, one conversion   6.6 s
=============================== =============

The CPU of one conversion is the difference between runs stopped at 405 ns
and at 655 ns. A scratch run with ``PD`` high from 1 ns after rise 8 of the
first conversion (input at code 131) showed ``SAMPLE`` high, ``CMP_EN`` and
the DOWN lines low during power-down, no ``VALID`` for the cut conversion,
and ``code = 44`` at the first ``VALID`` after release.

Logic bench
-----------

``benches/logic_tb.sv`` is a self-checking Verilator testbench of the control
around the real-number model of the converter (see the note on the
real-number model), with the parameter file ``tests/cases/logic/typical.params``
and no noise or mismatch, so that every expected code is exact. It checks:

- codes against the ideal for inputs across the whole range, both ends
  included,
- ``RST_N`` asserted in each of the ten cycles of a conversion at several
  offsets within the cycle, after which ``VALID`` stays low until a whole
  conversion has run and the next code is right,
- ``PD`` asserted at seeded times within each of the ten cycles, with
  ``DECISION`` forced low by the comparator while ``PD`` is high, with no
  ``VALID`` for the cut conversion and the right code after release,
- ``PD`` rising 1 ns after rise 8 with an input at the centre of code 131,
- the reset values of the outputs after every rising edge while ``RST_N`` or
  ``PD`` is held.

It prints each failed check and then ``failures = N`` and ``checks = M``. On
``rtl/sar_control.sv`` it made 571 checks with no failure.

The last check was added when the planted fault below (``PD`` through the
synchroniser only) first passed the code 131 case: with zero delays the
synchronised reset lands on the same edge as rise 0, and ``VALID`` pulsed
for zero time. The fault now fails 65 of 580 checks.

Reset test
----------

``benches/reset_tb.sv`` runs the control alone in Icarus Verilog
(``iverilog -g2012``). It holds ``RST_N`` low, clocks once in reset, and then
checks every output bit for x or z at 49 points (in reset, over 30 running
edges, and at ``PD`` entry and exit). It prints each unknown bit and
``unknown_outputs = N``, which was 0.

``benches/logic.tcl`` runs both as the sign-off bench ``logic``, after
``make logic`` has built them. A bench older than one of its sources, a crash
or a missing count fails the bench.

Place and route
---------------

``flow/flow.tcl`` runs the stock ORFS flow for ihp-sg13g2 on the control with
``flow/config.mk`` and ``flow/sar_control.sdc``, all in its own work folder.
It then times the routed netlist with OpenSTA at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, one corner a session, with
a derate of 0.95 early and 1.05 late on cells and nets, and takes the power
at typical with the activity of a gate-level simulation of continuous
conversion (a seeded ``DECISION`` each cycle, every code checked).

The SDC takes ``DECISION`` as arriving 2.5 ns after the falling edge, gives
the analog outputs 11 ns before the falling edge at which the comparator
decides (the DAC needs 7.5 ns for 9-bit settling), and gives ``DOUT`` and
``VALID`` half a cycle for the chip's logic. ``RST_N`` and ``PD`` are
asynchronous, get no hold check and are bounded to 2 ns, because a slow clear
would widen the window in which a forced bit is registered.

The flow uses the kit's Liberty (revision 0.1.4) in place of the platform's
older copy, repairs at both corners, and takes the cell grid's track pitches.
Three traps were met: Yosys keeps a Liberty cache under ``TMPDIR`` and
OpenROAD's image writer a folder under ``XDG_RUNTIME_DIR``, so both point into
the work folder; OpenSTA only warns on a name that matches nothing, so any
warning fails the run; and the router's reports are empty when clean, so the
violations are also read from the route log.

The run of ``signoff sim signoff/caurel.toml flow`` on the files of commit 4bb146b gave:

================================ =========================================
Figure                           Value
================================ =========================================
Setup slack, worst corner        0.329 ns (slow, ``DOWN_N[2]``); 0.976 ns fast
Hold slack, worst corner         0.125 ns (fast, ``release_sync[1]``); 0.296 ns slow
Detailed-route and antenna       0 violations
Power at typical, 4 MS/s         0.1206 mW
Cells                            163 (32 flip-flops, 37 repair buffers,
                                 9 clock buffers) and 1090 fill cells
Cell area                        2785 um2 at 42 % utilisation,
                                 die 118.9 x 118.9 um
Run time                         about 60 s on 2 threads
================================ =========================================
