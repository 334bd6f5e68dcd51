Macro floorplan
===============

The macro is planned at 192 x 170 um (32,600 um2). The VREF decoupling sets its size. Three
cap_cmim squares of 74 um (16,400 um2, 24.6 pF) are needed for the 20 pF of the Caurel
architecture, and each square is close to the 5625 um2 that MIM.g allows, so they cannot be
folded into the analog core. The first cut assumed 150 x 150 um with the core spread over the
whole macro. With the decoupling in place the core is compact. The longest signal routes are
the top plates (238 um with the TopMetal1 strips over the array) and the four phase lines
(195 um).

This is a sketch from device areas. Only the comparator is drawn, and no block placement has
been checked by DRC.

Plan
----

::

   y 170 +--------------------+--------------------+-----------+
         |                    |                    | VX        |
         |  CVREF1 74 x 74    |  CVREF2 74 x 74    | divider   |
         |                    |                    | 36 x 74   |
    y 94 |                    +== VREF trunk =======+===========+
         |                    | P   | P     |C| N     | N   |   |
         +--------------------+cells| array |M| array |cells|   |
         |                    | 14  | 28x28 |P| 28x28 | 14  |   |
    y 58 |  CVREF3 74 x 74    +-----+-------+-+-------+-----+---+
         |                    | clock  |  sar_control  | CVX   |
         |                    | buffer,|  52 x 58      | 37x37 |
         |                    | phases |               |       |
     y 0 +--------------------+--------+---------------+-------+
         x 0                  x 78     x 100    x 152          x 192

The analog row is symmetric about x = 131, the centre line of the comparator (CMP). The top
switch sits in the same 18 um column, directly above the comparator, so TOPP and TOPN reach both
from the inner edges of the arrays. The control sits under the analog row, which puts the DOWN
lines on the shortest path to both cell strips.

The control's upper edge is the lower edge of the analog row, so its switching nets must be
kept away from the floating top plates. A top plate holds 617 fF, and 1 LSB there is 7.0 mV,
so 3.6 fF of coupling from a full-swing net that sits at one level at the sampling instant and
at another during the decisions (CLK_LOGIC, TRACK, DRIVE, the DOWN lines) costs 1 LSB of
offset. A 4 um grounded shield strip (substrate ties with Metal1 to Metal3 on VSS) is placed
along y = 58 under the arrays and the comparator column, and the DOWN and phase lines run up
to the cell strips in the channels at x = 78 to 92 and 168 to 182, never under an array or the
top switch. The ``cw_`` loads are capacitors to ground, so this coupling is not simulated until the
macro is drawn and extracted.

Blocks
------

Sizes are device areas with room for wiring and wells. The control's is from a Yosys mapping of
``sar_control`` onto the sg13g2 standard cells (107 cells, 2259 um2) at 75 % utilisation.

================ ============ ============================================================
Block            Size (um)    Basis
================ ============ ============================================================
CVREF1 to 3      74 x 74      20 pF on VREF in three cap_cmim (MIM.g)
VX divider       36 x 74      ten rppd 0.5 x 192 um, folded at a 1.1 um pitch
CVX              37 x 37      2 pF cap_cmim on VX
dac_array        28 x 28      256 units of 1.15 um at a 1.75 um pitch (MIM.b), each side
dac_cell strips  14 x 32      16 cells a side, about 180 um2 of devices
comparator       14 x 22      drawn cell (307 um2), with the top switch (18 x 9) above it
clock, phases    20 x 58      clock_buffer and phase_generator, 66 devices
sar_control      52 x 58      2259 um2 of cells at 75 %
================ ============ ============================================================

Routes and wire loads
---------------------

Loads are 0.2 fF/um on Metal2 to Metal4, including the coupling to neighbours, and 0.1 fF/um
for the TopMetal1 strips that join the top plates of an array. Each estimate is a ``cw_`` capacitor
in spice/caurel.spice. The routes inside the drawn comparator are part of its extraction, so
the estimates stop at its edge.

================== ================================================================ ======
Net                Route                                                             Load
================== ================================================================ ======
TOPP, TOPN         eight TopMetal1 strips over the array (224 um) and 14 um of       25 fF
                   Metal4 to the top switch and the comparator's edge
VX                 divider down the right edge to CVX and across to the top switch   22 fF
                   (110 um)
CMP_CLK            clock buffer to the comparator (55 um)                            11 fF
DECISION           comparator's lower edge to the control (15 um)                     3 fF
CLK_LOGIC          clock buffer to the control's clock root (20 um)                   4 fF
CMP_EN             control to the clock buffer (25 um)                                5 fF
SAMPLE             control to the phase generator (25 um)                             5 fF
TOP, TOP_B         phase generator to the top switch (90 um)                         18 fF
TRACK, TRACK_B,    phase generator along the bottom of the analog row to both        39 fF
DRIVE, DRIVE_B     strips and along each (195 um)
DOWN_P, DOWN_N     control to one cell in each strip (100 um)                        20 fF
VINP, VINN         bottom edge of the macro to the strip and along it (90 um)        18 fF
BOTTOM of a half   14 um from the cell strip to the array and 1.75 um a unit          2.8 fF +
                   across the half's units                                           0.35 fF
                                                                                     a unit
================== ================================================================ ======

The bottom-plate loads are typed out with the array by its generator script, 25 fF on each
64-unit half (18 % of its 139 fF) and 3.2 fF on each single unit.

VREF enters at the top edge between CVREF1 and CVREF2, runs on a 10 um TopMetal1 trunk along
the lower edge of the decoupling, and drops to the two cell strips and the divider. The trunk's
resistance is well below the 50 ohm of the bench's VREF source, so no wire load is added for it.
The control's VDD and VSS are routed from the pins apart from the analog rails, so its supply
current does not flow through them.

Routed control
--------------

The stock flow of the control (see the note on the conversion control, section Place and
route) ended with 2785 um2 of cells, 23 % above the Yosys mapping that sized the block here,
because it adds 37 repair buffers and 9 clock buffers. At 75 % utilisation that needs about
3710 um2, so the 52 x 58 um block is too small by about 12 um of width. The plan is not redrawn
yet, and the case stands in ``signoff/pending``.
