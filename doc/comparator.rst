Comparator and clock buffer
===========================

The comparator is a StrongARM latch with no preamplifier. A clocked NMOS tail
feeds an NMOS input pair that integrates onto its drains (``drain_p``,
``drain_n``). A cross-coupled inverter pair stacked on those drains
regenerates onto ``set_b`` and ``reset_b``, and four PMOS devices pull all
four nodes to VDD while ``CLK`` is low. Both outputs are high in reset, which
is the hold state of the NAND S-R latch behind them. ``set_b`` falls when INP
is above INN, so ``Q`` high means the input is above the level under test.
The QB gate is a three-input NAND whose third input is ``PD`` inverted inside
the cell, so power-down forces ``QB`` high and ``Q`` low.

The clock buffer squares up the macro's ``CLK`` for the control
(``CLK_OUT``) and makes ``CMP_CLK = not CLK and CMP_EN and not PD``. The gate
takes the inverted clock from the first stage of the input buffer, so it is
closed before ``CLK_OUT`` rises and the control moves ``CMP_EN``. The
comparator clock therefore cannot glitch on a change of ``CMP_EN``.

Ports
-----

============ ===== ==========================================================
comparator   Dir   Description
============ ===== ==========================================================
VDD, VSS     inout supply
CLK          in    comparator clock (``CMP_CLK``), evaluates while high
PD           in    power-down, forces ``Q`` low with the clock stopped
INP, INN     in    top plates (INP is TOPN, INN is TOPP)
Q            out   high when INP was above INN at the last rising clock edge
QB           out   complement of ``Q`` outside power-down
============ ===== ==========================================================

============ ===== ==========================================================
clock_buffer Dir   Description
============ ===== ==========================================================
VDD, VSS     inout supply
CLK          in    macro clock, 40 MHz
CMP_EN       in    comparator clock enable, changes only after rising CLK
PD           in    power-down
CLK_OUT      out   buffered clock for the control
CMP_CLK      out   comparator clock, high while CLK is low and enabled
============ ===== ==========================================================

Sizes
-----

All devices are sg13_lv. Lengths not listed are 0.13 um.

======================== ================ ===================================
Device                   W / L (um)       Reason
======================== ================ ===================================
``Minput_p/n``           16 / 0.5, ng=4   8 um2 a side gives 1.95 mV of pair
                                          threshold sigma, the largest term
``Mtail``                0.6 / 0.13       limits the current, so the pair
                                          integrates in moderate inversion
``Mlatch_n_set/reset``   1.5 / 0.5        regenerates at slow_cold, with a
                                          VT near 0.34 V there
``Mlatch_p_set/reset``   1.5 / 0.35       keeps VTN + abs(VTP) near 0.8 V
                                          at ss, -40 C, for VDD of 1.06 V
``Mreset_*``             1 / 0.13         full reset within the 12.5 ns
                                          phase
S-R latch                1 / 0.13 (N, P)  drives a flip-flop data input
clock driver             3 / 1.5 (P / N)  about 30 ps edges on the tail and
                                          the four resets
======================== ================ ===================================

The outputs of the StrongARM drive the bottom device of each NAND stack. The
channel of that device is formed in both held states, so the load on
``set_b`` and ``reset_b`` barely depends on the last decision.

Offset
------

The offset follows Vos = dVT + (VGS - VT)/2 * dbeta/beta for the input pair,
plus the latch pair's mismatch divided by the integration gain. With the kit's
3.9 mV um (NMOS) and 0.5 % um factors the pair gives 1.95 mV from the
threshold and about 0.1 mV from beta. The integration gain against a shift of
the latch NMOS threshold is 5.7 at typical, so the latch NMOS (0.75 um2 each,
6.4 mV pair sigma) adds 1.1 mV. The latch PMOS turn on late and are divided by
about 40. The expected total is 2.3 mV, inside the 2.5 mV design point of the
Caurel architecture, section Budgets.

The threshold shifts slightly with the held state. After a low decision it is
0.3 mV lower than after a high one, in every sample. The offset testbench runs
one bisection after each state and reports the mean as ``offset_mv`` and the
difference as ``hysteresis_mv``.

Operating point
---------------

During a conversion the inputs sit near 0.61 V. In reset the tail node floats
up to about 0.49 V at typical. When the clock rises it falls to about 0.2 V,
and the drains discharge for about 0.3 ns before the latch NMOS turn on and
regeneration takes over. The comparator is never
clocked while both inputs sit at VX, so its balanced metastable state is not
met in operation.

Results on the extraction
-------------------------

The comparator is drawn (see the comparator layout note), and every sign-off
bench simulates its capacitance-only extraction. The clock buffer, the top
switch and the kit cells around it stay schematic. The figures below come from
``bash .ci/run`` in a clean clone of commit 3bc2399, which ran
``signoff run signoff/caurel.toml`` and ``signoff run signoff/comparator.toml``.
Each decision is timed at exactly 1 mV at the plate (1.000 and -1.000 mV).

================================ ============ ==============================
Figure                           Value        Corner
================================ ============ ==============================
decision.delay_ns                1.04 ns      typical
decision.delay_ns                1.53 ns      slow_cold
decision.delay_ns                0.85 ns      fast_hot
decision.delay_ns                1.72 ns      ss, 1.08 V, 85 C
decision.kick_mv                 1.64 mV      typical
decision.kick_mv                 0.22 mV      slow_cold
decision.kick_mv                 2.37 mV      fast_hot
decision.energy_fj               157 fJ       typical
offset sigma, 30 samples         2.09 mV      typical
offset mean, 30 samples          0.06 mV      typical
================================ ============ ==============================

The fourth row is the crossing at ss and 85 C, which signoff runs as a row of
its own at slow_cold with the temperature set to 85 C. The offset samples
range from -3.31 to 4.99 mV, and the mean threshold after a low decision lies
0.25 mV below the one after a high decision. The drawn comparator alone, in
its own configuration with kit parts only around it, decides in 1.04, 1.54 and
0.85 ns at typical, slow_cold and fast_hot.

The extraction is 0.13 to 0.22 ns slower than the schematic, from the 36.7 fF
of wiring. The offset sigma is lower than the 2.34 mV that the schematic gave in
the first cut's sign-off run. The extraction renumbers the devices, so a fixed
seed need not give a device the draw that it had on the schematic, and the
sigma of 30 samples scatters by about 13 % (one sigma) from one set of draws to
another. We have not checked that this is the whole difference.

Schematic results of the first cut
----------------------------------

These figures are from the schematic, before the comparator was drawn and
before the decision testbench corrected its plate levels. Commands are run from
the project root.

================================ ============ ==============================
Figure                           Value        Corner
================================ ============ ==============================
decision.delay_ns                0.92 ns      typical
decision.delay_ns                1.35 ns      slow_cold
decision.delay_ns                0.76 ns      fast_hot
decision.delay_ns, VDD 1.06 V    1.42 ns      slow_cold
decision.kick_mv                 1.66 mV      typical
decision.kick_mv                 0.41 mV      slow_cold
decision.kick_mv                 2.46 mV      fast_hot
decision.energy_fj, VDD 1.06 V   92 fJ        slow_cold
================================ ============ ==============================

The delays come from ``signoff sim signoff/caurel.toml decision --corner X``,
with ``--at vdd=1.06`` for the fourth row. The falling ``Q`` is the slower
(0.76 against 0.92 ns at typical). The timed decisions see 1.24 mV (rising)
and -0.78 mV (falling) at the plate at slow_cold, and 1.17 and -0.74 mV at
typical. The offset of about 0.2 mV between the two comes from the common-mode
step after sampling, which the unequal junctions of the across switch turn
into a difference. The largest plate excursion (``kick_mv``) follows
regeneration and goes the way of the decision. The small decisions after six
large ones of the other sign came out right at all three corners, with
-1.22 to -1.29 mV and +1.64 to +1.74 mV at the plate before the edge.

The following figures are from testbenches that fed each input through a
2 kohm rppd onto a 0.5 pF cap_cmim. The offset figures come from the present
offset testbench; the others were not repeated on floating plates:

================================ ============ ==============================
Figure                           Value        Corner
================================ ============ ==============================
decision.delay_ns, 85 C          1.47 ns      slow_cold (ss, 1.08 V, 85 C)
decision.delay_ns, VDD 1.08 V    1.03 ns      fast_hot (ff, 1.08 V, 85 C)
decision.delay_ns, CM 0.5 V      1.48 ns      slow_cold
decision.delay_ns, CM 0.7 V      1.33 ns      slow_cold
offset sigma, 30 samples         2.34 mV      typical
offset mean, 30 samples          -0.36 mV     typical
offset, no mismatch              0.02 mV      typical
energy_fj, one decision          154 fJ       typical
================================ ============ ==============================

The offset statistics came from
``signoff sim signoff/caurel.toml offset --corner typical --samples 30``,
whose samples ranged from -5.7 to 3.7 mV.

At 32 M decisions a second, 154 fJ a decision is 4.9 uW. The clock buffer,
the flip-flop load and the two control drivers take 103 fJ a clock cycle
together at typical, or at most 4.1 uW at 40 MHz. ``CMP_CLK`` has 20 to 80 %
edges of 27 ps at typical and 40 ps at slow_cold with VDD at 1.06 V. Its
largest excursion while ``CMP_EN`` rises in the clock-high phase is 1.3 mV.

Kickback
--------

A decision pulls both plates down by about 39 mV at typical (common mode),
because the pair's channels form as the tail node falls and the drains then
fall to ground. With the bottom nodes held through 50 ohm this is harmless.
In the converter the bottom plates are driven through the DAC drivers, and
near the ends of the range the two arrays see different driver impedances,
so part of the common-mode kick becomes a difference of about 8 mV during the
decision. This missed codes 4 and 251 by 1 LSB in the first converter runs.
The DAC drivers were then resized so that pull-up and pull-down impedances
match (see the note on DAC driver kickback). The findings and the remedies
tried in the comparator are in the note on comparator kickback onto floating
top plates.

Testbenches
-----------

Both testbenches drive the comparator from the clock buffer, fed with a
40 MHz ``CLK`` through 50 ohm with 200 ps edges. ``PD`` and ``CMP_EN`` come
through kit ``sg13g2_buf_1`` drivers, and ``Q`` is loaded by the data input
of a kit ``sg13g2_dfrbp_1`` clocked by ``CLK_OUT``. VDD comes through 1 ohm,
and the comparator has its own feed so that its energy can be read alone.

In the decision testbench each input is a floating top plate as in the
converter: a 0.555 pF cap_cmim
(19.18 um square) to a bottom node driven through 50 ohm, 25 fF of wire to
ground, and the project's ``top_switch`` to VX (0.70 V through 50 ohm),
driven by kit ``sg13g2_buf_2`` cells. The switch holds both plates at VX and
opens just after a rising ``CLK``, with ``CMP_EN`` low for that whole cycle,
so the comparator is never clocked with the switch closed. The bottom nodes
sample at 0.5 V and then move by the plate level divided by 0.885, the
cap_cmim share of the plate measured at typical (0.555 of 0.627 pF with the
wire, the switch junctions and the comparator input). Their common mode drops
by 0.09 V / 0.885, which puts the plates at 0.61 V.

The decision testbench pulses ``PD``, samples, then makes four decisions at
-1, +1, +1 and -1 mV at the plate. The second and the fourth are timed from
``CMP_CLK`` rising through VDD/2 to ``Q`` crossing VDD/2, and ``delay_ns`` is
the slower. It then resamples, makes six decisions at +50 mV and one at
-1.5 mV, resamples again, and makes six at -50 mV and one at +1.5 mV. The
plate difference is read 0.1 ns before the checked edges. The run fails if
the clock does not fire, if a setting decision or run of six leaves ``Q`` at
the wrong level, if ``Q`` does not cross within 12 ns, or if either 1.5 mV
decision comes out wrong.

The offset testbench measures the comparator alone, so its inputs are driven
rather than floating: each input comes through 50 ohm and a 2 kohm rppd onto a
0.5 pF cap_cmim, with the same clock, control drivers and logic load. It runs
two bisections together, twelve steps over plus or minus 25 mV. Each run makes
a -40 mV decision, a trial at the first search's input, a +40 mV decision and a
trial at the second search's input. ``offset_mv`` is the mean of the two
thresholds and ``hysteresis_mv`` their difference. The run fails if a preset
decision does not set the latch, if ``Q`` is not at a logic level after a
trial, or if the threshold lies at the edge of the range. The mismatch sample
is drawn by the sign-off tool, and the testbench never sets a seed.

A version of the offset testbench on floating plates gave the same threshold
(1.285 mV) for the first two of three mismatch samples, which a 12-step
bisection over 50 mV should almost never do. We did not find the cause, so
that version was not kept, and the history on floating plates is checked by
the decision testbench instead.

Not yet done
------------

- The noise is only the ``.noise`` estimate of the model's block run on a copy held in
  integration (0.25 mV rms at typical, see the note on the real-number model). ngspice
  has no periodic noise analysis, so no clocked noise figure exists.
- The common-mode kick itself is unchanged. The converter tolerates it
  through matched DAC drivers, with at least 0.6 mV of margin on a 1.5 mV
  residue in the kickback design run.
- The coupling of the macro's routes into the top plates is not simulated,
  because only the comparator is drawn.
