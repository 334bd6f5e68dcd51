DAC driver gates at the reference level
=======================================

Every gate of the DAC drivers now swings from ground to VREF. A dac_gate_buffer supplied from
VREF sits on each DOWN line and on DRIVE, the inverter of dac_cell_ground is supplied from VREF,
and the n-wells of the pull-up PMOS are tied to VREF. VDD therefore sets neither the pull-up nor
the pull-down of a bottom plate, and the balance between them depends only on the process.

Before the change the pull-down NMOS took their gate drive from VDD, while the pull-up PMOS
had VREF on their sources and VDD on their wells. At ff, 1.08 V, 85 C the pull-down was the
slower one (note on the DAC drivers at a fast process and low supply), and at fs, 1.32 V the
pull-up was. Kickback runs with the previous cells at fs, 1.32 V gave fall and rise time
constants of 0.09 to 0.11 and 0.17 ns, up to 2.6 mV of plate error and 6 wrong decisions of 16
at -40 C. No single width ratio could cover both.

What is left
------------

With equal gate drive the skew of NMOS against PMOS remains. We estimated its size from the
rail resistance of the two stacks of a 64-unit half (two devices in series, 1 mV across), with
a scratch deck that is not kept. At equal widths the PMOS stack has 1.94 times the resistance of
the NMOS stack at ff (1.08 or 1.32 V alike), 1.91 to 1.94 at sf, 2.38 at typical and 2.62 to
2.72 at fs. The old drive gave 2.23 to 4.99 over the same corners.

The kick is largest where the comparator is fast, so the two corners that set the ratio are
fast_hot (ff, 1.32 V, 85 C), where the PMOS is relatively strongest, and fs_high_vdd_cold (fs,
1.32 V, -40 C), where it is weakest. The sf corners and fast_hot_low_vdd have the same skew as
fast_hot but a smaller kick.

Attempts
--------

Each row is a kickback run (benches/design/kickback.sp with a scratch copy of the cells that
takes the NMOS width a unit and the ratio as parameters). The figure is the worst error
against the residue at the code 0 and 255 patterns, four decisions a case. No decision came
out wrong in any of them.

.. list-table::
   :header-rows: 1

   * - NMOS a unit, PMOS ratio
     - fast_hot (mV)
     - fs_high_vdd_cold (mV)
     - fast_hot_low_vdd (mV)
     - sf_low_vdd_cold (mV)
   * - 0.06 um, 2.6
     -
     - **1.11**
     - 0.88
     - 0.64
   * - 0.06 um, 2.4
     - 0.80
     -
     -
     -
   * - 0.06 um, 2.8
     - **1.51**
     - 0.77
     -
     -
   * - 0.08 um, 2.8
     -
     - 0.79
     - 0.81
     -
   * - 0.12 um, 2.8 (chosen)
     - 0.69
     - 0.78
     - 0.47
     - 0.32

At 0.06 um a unit no ratio met 1 mV at both fast_hot and fs_high_vdd_cold. Raising the ratio
from 2.6 to 2.8 took fs_high_vdd_cold from 1.11 to 0.77 mV and fast_hot to 1.51 mV. Doubling
the widths at a ratio of 2.8 halved the error at fast_hot (1.51 to 0.69 mV), as expected of a
resistive imbalance, but left fs_high_vdd_cold at 0.78 mV. That part of the error does not
scale with the drivers, and its cause is not known. The voltage-dependent junctions of the
bottom plates, which sit at ground in one array and at VREF in the other, are a candidate.

These runs had the top switch as it was before the change in the section on top-plate
leakage of the design note on the sampling network and DAC. The final figures there are with
the present top switch.

We chose 0.12 um a unit and a ratio of 2.8, where the two corners are balanced (0.69 and
0.78 mV). A ratio of 2.9 would trade about 0.1 mV between them and gain nothing. The first
attempts used the old input switch (0.11 um a unit), the last one the widened switch (0.16 um),
which moved neither corner by more than 0.01 mV.

Cost
----

- Transistors: 15 buffers of 4 devices (60) at the converter level, and none in the cells.
- The NMOS of a 64-unit half are 7.68 um and the PMOS 21.5 um, so each array puts 30.8 um of
  NMOS gate on DRIVE and 86.4 um of PMOS gate on DRIVE_B (10.8 and 37.9 um before).
- The bottom-plate junctions grow with the drivers, which the wider input switch covers (note
  on the input switch).
- The DOWN lines and DRIVE now draw their charge from VREF. In the kickback run the VREF charge
  over the pattern step and three decisions rose from 542 to 586 fC to 890 to 941 fC.
- The data PMOS of a disabled pull-up now sits at zero gate-source voltage instead of being
  held off by VDD, so its leakage reaches the bottom plate only through the enable PMOS, whose
  gate is at VDD during tracking.

Results
-------

With the chosen cells and the present top switch the worst error at the end patterns is
0.73 mV (fs, 1.32 V, 85 C), the mid-scale pattern stays within 0.24 mV, and no decision of 24
is wrong at any of the eight corners. The table per corner is in the design note on the sampling network and DAC, section
Driver kickback. The run at sf, 1.08 V, -40 C found no operating point with the 1 Tohm shunt of
the testbench (note on the kickback operating point at sf and low supply).

The convert bench gave all eight codes exact (2, 131, 253, 112, 4, 200, 251 and 56) at typical
and at ff, 1.08 V, 85 C, where code 2 had read as 3 before. The runs were the two commands
below. At the time the configuration did not name the new cell, so each ran with a copy whose
cell lists add dac_gate_buffer. They had the top switch as it was before the change in the
section on top-plate leakage::

    signoff sim signoff/caurel.toml convert --corner typical
    signoff sim benches/design/design.toml convert --corner fast_hot_low_vdd

The analog power (power_mw) was 0.0222 mW at typical, against 21.2 uW in the datasheet, and
0.0218 mW at fast_hot_low_vdd. The runs took 8.8 and 8.0 min of wall time (529 and 477 s of
CPU) side by side on a machine shared with other runs. In the sign-off run with every core busy
the convert bench had taken 10.5 to 12.4 min, so the 60 added devices show no slowdown, though
the two were not run under the same load.
