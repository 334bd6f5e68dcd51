Top-plate leakage at the ends of the range
==========================================

At code 0 and code 255 one top plate starts the conversion near 1.06 V and stays there
until the first DAC step at rise 3. The plate offset testbench put the end patterns
2.73 mV away from mid-scale at ff, 1.08 V, 85 C and 1.05 mV at sf, 1.08 V, 85 C, against a
budget of 0.3 mV. The ten other corners and crossings read 0.06 mV or less.

Cause
-----

The PMOS of the top switch have their gates and wells at VDD. With the high plate 20 mV
below VDD they sit barely below threshold, and the fast process at 85 C leaks enough to
move the plate within the 25 ns before rise 3.

We put a zero-volt source in series with each device of a scratch copy of the top switch and
integrated the current from 60 to 75 ns of the plate offset testbench, while the plates are
static, at ff, 1.08 V, 85 C with the code 0 pattern:

.. list-table::
   :header-rows: 1

   * - Device
     - Charge off the high plate (fC)
   * - Across switch PMOS (24 um, 0.87 V across it)
     - 0.49
   * - VX switch PMOS on the high plate (4 um, 0.34 V)
     - 0.058
   * - Every NMOS
     - below 0.003

The across switch carries nine tenths of the charge, and it delivers that charge to the
low plate, so it moves the difference twice. From 80 to 100 ns, after the first step, every
device carried less than 0.002 fC.

A DC sweep of one PMOS of 10 um showed why a longer channel helps here, although the PMOS
threshold falls with length in this kit. The leakage of the minimum-length device is set by
drain-induced barrier lowering and threshold roll-off, and both fade faster with length
than the slow_cold conductance does:

.. list-table::
   :header-rows: 1

   * - L (um)
     - Conductance at VX, slow_cold (uS/um)
     - Leakage at 0.87 V, ff 1.08 V 85 C (pA/um)
     - Leakage at 0.36 V (pA/um)
   * - 0.13
     - 73.5
     - 1264
     - 812
   * - 0.18
     - 69.8
     - 423
     - 348
   * - 0.25
     - 61.2
     - 239
     - 216
   * - 0.5
     - 39.8
     - 121
     - 113
   * - 1.0
     - 22.6
     - 71
     - 65

Leakage per unit of conductance falls about fourfold from 0.13 to 0.25 um and levels off
beyond 0.5 um. The conductance at slow_cold is what the 0.2 ns tracking budget asks for,
so the width follows from it.

Attempts
--------

Every figure is the end pattern less mid-scale at ff, 1.08 V, 85 C from the plate offset
testbench, run on a scratch copy of the top switch.

.. list-table::
   :header-rows: 1

   * - Top switch
     - Offset (mV)
     - Outcome
   * - As built (L = 0.13 um)
     - 2.73
     -
   * - T-switch: across switch split into two halves of twice the width, middle held at VX
       by a 1 um PMOS while open
     - 2.10
     - The path into the low plate is gone, but the plate-side half leaks into VX with
       twice the width.
   * - Every switch as two devices of twice the width in series, middle floating
     - 8.71
     - Worse. The floating middles hold charge from tracking (mid-scale alone read
       1.07 mV), and the stack gains little without strong barrier lowering.
   * - Across PMOS 40 um and VX PMOS at L = 0.5 um
     - 2.16
     - Its gate charge lifts the common mode to 0.696 V at the sampling instant, which
       raises the high plate and undoes most of the gain.
   * - Same, with PMOS dummies of half the switch width on TOP on each plate
     - 0.44
     - The common mode returns to 0.62 V, but TOP_B carries six times its gate load and TOP
       eleven times. The late turn-off leaves a gain error of 0.33 mV at slow_cold, where nothing
       leaks. It would need a stronger phase generator.
   * - Across PMOS 25 um and VX PMOS 4 um at L = 0.25 um
     - 0.72
     - Twice the old PMOS gate area on TOP_B, 0.18 ns at slow_cold.
   * - Same, with nine fingers on the across PMOS and five on the across NMOS (kept)
     - 0.75
     - The mid-scale offset falls from 0.22 to 0.03 mV (note on the junctions of the
       across switch).

The kept switch meets the budget at every corner except ff, 1.08 V, 85 C (0.75 mV) and
sf, 1.08 V, 85 C (0.32 mV). The tables are in the DAC description, section Top-plate
leakage.

A lower VX
----------

The leakage grows about e-fold for every 40 mV of plate level, and the plate level follows
VX. A scratch copy of vx_reference with twenty 50 kOhm units, seven above VX and thirteen
below (VX = 0.65 VREF), together with the kept switch, read 0.16 mV at ff, 1.08 V, 85 C.
The comparator's common mode then sits near 0.57 to 0.59 V instead of 0.62 to 0.64 V. This
changes the architecture, because the decision, offset and model benches assume today's
common mode, so it was not committed. The figures are in the DAC description.

Status
------

Open at two crossings. The top switch was changed to L = 0.25 um, which cuts the miss from
2.73 to 0.75 mV at ff, 1.08 V, 85 C and from 1.05 to 0.32 mV at sf, 1.08 V, 85 C. Meeting
0.3 mV there needs VX lowered to about 0.65 VREF, or a smaller excursion of the top plate
from the start state.
