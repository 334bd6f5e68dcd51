DAC drivers against the comparator kick
=======================================

The first whole-converter runs came out 1 LSB off near both ends of the range (code 2 read
as 1, 4 as 3, 253 as 254, 251 as 252), with mid-range codes exact. The comparator decided
wrong at about 0.5 LSB at the plate, because the plate difference swung by about 8 mV
within 0.7 ns of the clock edge.

Cause
-----

When the comparator fires, its input pair draws common-mode charge from both top plates
(about 39 mV a plate at typical, see the note on comparator kickback onto floating top
plates). The top plates float, so the charge comes through the cap_cmim array from the
bottom plates, which the DAC drivers hold. A bottom plate on the pull-up sits on two PMOS
in series from VREF, one on the pull-down on two NMOS to ground. The old drivers had
Wp = 2 Wn, which left the pull-up 1.9 times the pull-down resistance at typical (3.39 and
1.80 kohm for a 64-unit half), and a time constant of 0.47 and 0.25 ns, as long as the
decision itself.

Near code 0 every DOWN_P line is set, so the P array's halves all sit at ground and the N
array's all at VREF. Near code 255 it is the other way round. The two top plates then fall
at different rates, and the common-mode kick becomes a difference of about 10 mV before
the comparator has decided. At mid-scale each array has about as many units on either rail,
so the kick stays common mode.

For a kick that is fast against the driver, the extra drop of a top plate is roughly the
kick current times the capacitance-weighted mean time constant of its bottom plates over
the plate capacitance. At typical the kick current is near 0.1 mV/ps on 0.63 pF, so a
difference of 10 ps between the two arrays' mean time constants already costs about 1 mV.

Fix
---

We matched the pull-up to the pull-down and made both stiffer, in dac_cell and
dac_cell_ground:

- NMOS pair 0.04 um a unit (was 0.0125 um), at least 0.15 um.
- PMOS pair 3.5 times the NMOS width of the same half (was 0.025 um a unit), so the halves
  of 1 and 2 units, whose NMOS sits at the minimum width, keep the ratio too.
- Driver fingers as in the input switch, one per 16 units, which keeps the junctions on the
  bottom plate small.
- The D inverter of dac_cell_ground grows with the half (Wn = 0.02 um a unit, at least
  0.3 um, Wp = 2 Wn), because it now drives 11.5 um of driver gates in a 64-unit half.

The ratio is a compromise across the corners. The PMOS to NMOS resistance ratio per unit
width at the rail is 3.77 at typical but 3.32 at slow_cold and 3.24 at fast_hot, and the
bottom-plate junctions, which hold the plate against the fast part of the kick, shift the
best ratio further. In the kickback testbench with the zero-code pattern, a ratio of 3.9
left 0.30 / 0.42 mV at typical and 0.10 / 0.66 mV at slow_cold, but 1.27 mV at fast_hot,
while 3.5 brought fast_hot to 0.65 mV. These scans used a scratch copy of the cells with a
ratio parameter and two decisions a case.

Scaling alone helps less than matching. In the same scans with single-finger drivers and a
ratio of 4, raising the NMOS from 0.0375 to 0.05 um a unit moved the worst error at typical
only from 0.56 to 0.52 mV, because the part left comes from the corner spread of the ratio
and from the junctions.

Results
-------

From benches/design/kickback.sp, residues of 1.5 mV at the plate, four decisions a case.
The error is the largest move of the plate difference against the residue in the first
0.5 ns after the comparator clock edge.

.. list-table::
   :header-rows: 1

   * - Drivers, corner
     - worst error, code 0 and 255 patterns
     - worst error, mid-scale pattern
     - wrong decisions
   * - old, typical
     - 10.7 mV
     - 1.2 mV
     - 8 of 24
   * - new, slow_cold
     - 0.37 mV
     - 0.22 mV
     - none
   * - new, typical
     - 0.86 mV
     - 0.22 mV
     - none
   * - new, fast_hot
     - 0.66 mV
     - 0.22 mV
     - none

With the old drivers both the code 0 pattern at +1.5 mV and the code 255 pattern at
-1.5 mV came out wrong at every one of the four edges, as in the converter.

The figures are from benches/design/kickback.sp at each corner. The comparator is
unchanged. The remaining error is below 1 mV at every corner, so a residue of 1.5 mV still
decides right with at least 0.6 mV to spare. The first direction in
the comparator note (less common-mode charge from the pair before it decides) would widen
that margin and is still open.

Later change
------------

The ratio of 3.5 held only while the fast process came with 1.32 V. At ff, 1.08 V, 85 C and at
fs, 1.32 V the pull-down and pull-up moved apart, because the pull-down took its gate drive from
VDD and the pull-up from VREF. Every driver gate now swings to VREF, the widths are 0.12 um a
unit with a ratio of 2.8, and the worst error at the end patterns is 0.73 mV over eight corners
(note on DAC driver gates at the reference level). The sizes in the Fix section above are
superseded.
