DAC drivers at a fast process and low supply
============================================

At the crossing ff, 1.08 V, 85 C (passives bcs) the kickback testbench made four
wrong decisions of 24, all at the end-of-range patterns. The plate difference
moved by 1.86 mV against a -1.5 mV residue at the code 0 pattern and by 1.73 mV
against +1.5 mV at the code 255 pattern, where the drivers were sized for under
1 mV. The convert bench at the same crossing read code 2 as 3.

Cause
-----

The pull-down NMOS of each half take their gate drive from VDD, while the
pull-up PMOS take theirs from VREF and have their n-well at VDD. Lowering VDD
from 1.32 to 1.08 V therefore weakens the pull-down and leaves the pull-up
with the same gate drive and less body bias. The 64-unit half's fall time
constant went from 0.100 to 0.146 ns, and its rise time constant from 0.111 to
0.102 ns. Near the ends of the range the two arrays sit on opposite drivers, so
the 44 ps of difference turns the fast comparator's common-mode kick into a
plate difference. The slow crossings show a similar imbalance but a smaller
kick, and pass.

The same patterns also start with a static plate offset of about 2.7 mV,
which the testbench corrects before the decisions. It is absent at the other
corners and at mid-scale. We suspect leakage of the PMOS of the switch across
the top plates, whose gate is at VDD while the upper plate is near 1.04 V, but
did not confirm it.

Fix
---

Every driver gate now swings from ground to VREF and the pull-up wells sit on VREF, so VDD
sets neither side (note on DAC driver gates at the reference level). At this crossing the
64-unit half's fall and rise time constants are 0.092 and 0.065 ns, the same as at fast_hot,
the worst error at the end-of-range patterns is 0.45 mV and no decision of 24 is wrong::

    SPICE_USERINIT_DIR=build/design ngspice -b benches/design/fast_hot_low_vdd.inc benches/design/kickback.sp

The static plate offset was unchanged by the new drivers alone (2.5 to 3.0 mV before the
decisions, corrected by the testbench), so it does not come from them. With the top switch of
the section on top-plate leakage in the design note on the sampling network and DAC it is at
most 0.8 mV.
