Comparator layout
=================

The comparator with its S-R latch and power-down inverter is drawn by
``layout/comparator.tcl``, a Magic script that places the kit's sg13_lv
generator cells and wires them. ``make layout`` runs it in batch and writes
``build/layout/comparator.gds``. The cell is 13.95 um wide and 21.85 um high,
and signoff gives ``comparator.area_um2`` as 306.96 um2.

.. image:: comparator_layout.png
   :width: 60%

The picture is made by ``make layout-picture`` (``layout/picture.py`` with
KLayout and the kit's layer colours).

Floorplan
---------

The StrongARM is mirrored about the vertical centre line of the cell (x = 0),
and the S-R latch sits above it. The rows are listed from the bottom.

================= ============== ===============================================
Row               y (um)         Contents
================= ============== ===============================================
VSS tie           0 to 0.6       P+ tie and Metal1 rail
tail              1.4            ``Mtail`` turned by 90 degrees
input gate buses  2.2, 2.8       ``INN`` and ``INP`` on Metal2
input pair        3.6 to 7.6     two half-strips and two dummies
tail bus          7.9            Metal1 over the sources
drain buses       8.65, 9.35     ``drain_n`` and ``drain_p`` on Metal3
latch NMOS        9.8 to 11.3    ``Mlatch_n_set`` left, ``Mlatch_n_reset`` right
cross-coupling    11.9, 12.3     two Metal1 tracks
PMOS row (n-well) 13.0 to 14.5   reset and latch PMOS, ``CLK`` bus above
VDD tie (n-well)  15.2 to 15.8   N+ tie, Metal1 and Metal2 rails
S-R PMOS (n-well) 16.1 to 17.1   NAND2, NAND3 and inverter PMOS
S-R gate lines    17.75 to 19.4  Metal1 gate lines, Metal3 tracks
S-R NMOS          19.85 to 20.85 NAND2, NAND3 and inverter NMOS
VSS tie           21.25 to 21.85 P+ tie and Metal1 rail
================= ============== ===============================================

The tail device, the tail riser through the gap between the half-strips and
the ``CLK`` spine on Metal4 all lie on the centre line, so the clock and the
tail load both sides alike. In the PMOS row each side holds, from the outside
in, the drain reset, the latch PMOS and the output reset. The n-well is one
rectangle from 12.5 to 17.45 um.

Input pair
----------

Each input device is four fingers of 4 / 0.5 um, two in each half-strip. The
left half-strip is ABBA and the right one BAAB (A is ``INP``), so the pair is
common-centroid and the cell stays a mirror image with A and B exchanged.
Because the strip is split at the centre, each drain has two end regions and
one shared region, and both drains have the same junction. Netgen merges the
four fingers of each side into the schematic's 16 um device.

The dummies are one 4 / 0.5 um finger at each end, with gate, source and drain
on VSS, so LVS drops them. They sit on their own diffusion 0.3 um from the
strip, because a dummy that shares the end region is not shorted and would
count as a device. The end fingers therefore see the next poly at 1.48 um
rather than at the 0.88 um finger pitch.

The finger width is ``input_width`` in the script. Everything above the pair
is drawn in its own coordinates and lifted by the width beyond 4 um, so a
change of width moves the rows above instead of overlapping them, and the
cell stays DRC and LVS clean.

The gates are contacted below the strip. ``INP`` runs on the upper bus and
``INN`` on the lower one, so the ``INN`` stubs are 0.6 um longer.

Drains and latch
----------------

Every drain region has a Metal2 riser that climbs to the upper drain bus, and
``drain_p`` lands on the upper bus while ``drain_n`` lands on the lower one.
Both drains thus have the same lengths of Metal2 and Metal3, and each bus
crosses two risers of the other drain. The outermost risers continue to the
latch NMOS sources and then to the drain resets. The extraction gives
6.52 fF of wiring on ``drain_p`` and 6.49 fF on ``drain_n``.

The cross-coupling tracks change places at the centre line, and ``reset_b``
crosses over on Metal2. With fixed tracks the upper one took more coupling
from the reset gates and offset the comparator by 1 to 2 mV (see the note on
the cross-coupling track). ``set_b`` and ``reset_b`` then rise on Metal3
through the VDD rail to the first gate column of each NAND.

Ties
----

The StrongARM's p-substrate is surrounded by P+ ties: the bottom and top
strips across the cell and 0.55 um strips along both edges where there is no
n-well. Metal1 straps on the two edges join the bottom and top rails. The
farthest N+ area lies 6.4 um from a tie (``make rules``), well inside the
20 um of LU.b. The
n-well is tied by the N+ strip under the VDD rail, which runs across the
well between the StrongARM PMOS and the S-R PMOS.

Ports
-----

===== ====== ===============================================
Port  Layer  Where
===== ====== ===============================================
VDD   Metal1 rail across the n-well
VSS   Metal1 bottom rail (joined to the top rail and straps)
CLK   Metal4 foot of the centre spine
PD    Metal1 inverter gate line, right of the S-R latch
INP   Metal2 left end of the upper input bus
INN   Metal2 left end of the lower input bus
Q     Metal2 output column left of centre
QB    Metal2 output column right of the NAND3
===== ====== ===============================================

Results
-------

``signoff run signoff/comparator.toml -j 2`` judges the cell on its own. The
kit's KLayout deck finds no violation, LVS matches 23 devices and 8 ports, and
the extraction (capacitance only) has 36.65 fF of wiring
(``comparator.wiring_fF``). The decision testbench
(``benches/comparator_decision.sp``) on the extraction gives:

=========== ==================== =========================
Corner      decision.delay_ns    delay_rise_ns (Q rising)
=========== ==================== =========================
typical     1.04                 0.87
slow_cold   1.54                 1.36
fast_hot    0.85                 0.72
=========== ==================== =========================

On the schematic the same deck gives 0.90 ns at typical. The planted fault
``tests/faults/layout_jumper_on_source.patch`` runs the set_b and reset_b
jumpers on to the reset sources, and LVS catches it. The planted fault
``tests/faults/comparator_input_width.patch`` enters the input pair ten times
too wide (160 um a side, 40 um fingers) in the schematic and the layout script
alike. LVS still matches, and the extracted decision takes 2.34 ns at typical,
3.71 ns at slow_cold and 1.80 ns at fast_hot, so the decision row catches it
at slow_cold (``signoff run signoff/comparator.toml --only drc,lvs,pex,spec``
on a patched copy of the project).

In a scratch copy of the decision deck at typical the extraction decided
correctly at plus and minus 0.5 mV and wrongly at -0.2 mV, so the layout
leaves a systematic offset of 0.2 to 0.5 mV towards a high decision. The
offset testbench has not been run on the extraction.

Not yet done
------------

- The offset testbench and mismatch runs on the extraction.
- Antenna rules, which signoff does not run.
