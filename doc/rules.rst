Latch-up and wide-metal figures
===============================

Beside the kit's DRC, we measure two of the kit's rules on a drawn layout with a
script of our own, ``layout/rules.py``. It reads a GDS file with KLayout's Python
module, flattens the top cell and prints its figures as ``name = number`` lines.
The layer numbers are looked up by name in the kit's KLayout layer table at run
time, and only drawing layers are read.

.. code-block:: sh

   $PYTHON_EXE layout/rules.py build/layout/comparator.gds --top comparator

LU.b
----

Every part of an N+ active area outside a well must lie within 20 um of a
substrate tie. We take the layers as follows:

* N+ active is Activ not covered by pSD or nSD.block, outside NWell and
  PWell.block.
* A substrate tie is Activ under pSD, outside NWell and PWell.block, that
  holds at least one Cont.

The figure is the largest distance from any point of N+ active to the nearest
tie. It is found by bisection on the radius of a disc swept around the ties,
down to one database unit. The disc is a 256-sided polygon inside the circle,
so the distance reads high by up to 1.5 nm at 20 um. Note that the kit's deck
passes an N+ area as soon as any part of it is close enough, and counts
uncontacted p+ active as a tie. Our figure is the stricter one.

Wide-metal spacing
------------------

The wide part of a layer is what remains after the drawn metal is shrunk and
regrown by half the class width, so only parts wider than that width are kept.
The figure of a class is the smallest space between any drawn metal and a wide
part, over a parallel run above the class's run, measured with projection
metrics out to 10 um (25 um on TopMetal2). A class with no wide line prints
``_lines = 0`` and no space. A class whose wide lines face no metal within the
search range prints no space either.

========= ====================== ==================== ==========
Layer     Line wider than (um)   Parallel run (um)    Space (um)
========= ====================== ==================== ==========
Metal1    0.3                    above 1              0.22
Metal2-5  0.39                   above 1              0.24
Metal1-5  10                     above 10             0.6
TopMetal2 5                      above 50             5
========= ====================== ==================== ==========

The check runs without shielding. With shielding on, the wide copy of a line
hides that line's own edge, and the space between two wide lines is never
found (see the note on shielding between wide lines). The kit's own deck misses
that case. Its run_drc.py (``--no_feol --no_density``) passes the test layout of
two 1 um wide Metal1 lines at 0.21 um and flags the one of a narrow line at
0.21 um beside a wide one, so the space between two wide lines is left to this
script. The kit's 45-degree rules, the
inductor exclusion on TopMetal2 and the DigiSub gap in the well are not
measured.

Figures and exit status
-----------------------

=============================== ===============================================
Figure                          Meaning
=============================== ===============================================
``lub_nplus_areas``             N+ active areas outside a well
``lub_ties``                    contacted substrate ties
``lub_distance_um``             largest distance from N+ active to a tie
``lub_untied_areas``            N+ areas with a part beyond 20 um
``LAYER_CLASS_lines``           wide lines of the class
``LAYER_CLASS_space_um``        smallest space beside a wide line of the class
``LAYER_CLASS_rule_um``         the rule it is held to
=============================== ===============================================

``LAYER`` is ``metal1`` to ``metal5`` or ``topmetal2``, and ``CLASS`` is
``wide`` or ``wide10`` (the 10 um class). The script exits with 1 and names the
rule on standard error when a figure breaks it. It exits with 2 and prints no
figure when the input is missing, is not a GDS file, cannot be read, has no cell
of the given name or several top cells and no ``--top``, or when the kit's
layer table cannot be read.

Tests
-----

``make rules-test`` runs the unittest cases in ``tests/cases/rules``. Their
layouts are written into ``build/rules_test`` at test time by a generator that
types the layer numbers in on its own, so that a wrong layer in the script
gives a wrong figure. The cases are:

* LU.b with a tie at 16 um (passes) and at 20.5 um (fails), a diagonal tie at
  7.071 um, N+ inside a guard ring (10 um from it), a closer tie inside NWell,
  a closer tie without contact, N+ inside NWell far away, two N+ areas at 6 and
  12 um in both orders, and no contacted tie at all.
* Wide metal on each of Metal1 to Metal5 at the rule and 0.01 um below it, two
  wide Metal1 lines, two unequal spaces in both orders, lines exactly at the
  class width, runs exactly at and just above 1 um, the 10 um class at 0.6 and
  0.5 um and with a run of 8 um, and TopMetal2 at 5 and 4.5 um, exactly 5 um
  wide and with a run of exactly 50 um.
* A 5 nm database unit, an empty layout, and the inputs that must be refused:
  a missing file, an empty file, a text file, a truncated GDS, an OASIS file,
  a missing top cell, several top cells, and a missing kit.

All 26 tests pass, using about 10 s of user CPU on one core.

Comparator
----------

``make rules`` runs the script on ``build/layout/comparator.gds``, which
``make layout`` draws, and fails when that file is missing. On the comparator
as built at the time of this run, it found 10 N+ areas and two ties, with
``lub_distance_um = 6.425`` and no untied area. The metal figures were:

=============== ========== =================== =========
Class           Wide lines Smallest space (um) Rule (um)
=============== ========== =================== =========
Metal1 wide     2          0.28                0.22
Metal2 wide     1          0.7                 0.24
every other     0          none
=============== ========== =================== =========

The comparator layout was still being drawn, so these figures must be taken
again with ``make rules`` once it is final.
