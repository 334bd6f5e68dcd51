Operating points, over-range and power-down
===========================================

The converter depends on four operating points that no locked row reads. The comparator's
input common mode must stay inside the specification's 0.5 to 0.7 V window at every decision.
The DAC drivers may move the bottom plates only after the input switches have opened, and
must let go of them before the switches close again. An input
beyond the range must give code 0 or 255 and leave the next conversion clean. Power-down must
reset the S-R latch, draw little current while the clock keeps running, and give a correct
first code after release. We hold each of them with a project row at typical, slow_cold and
fast_hot. They answer cases A10, A11, A12, A14 and V3 of the design review.

The common-mode, order and release rows read the convert testbench, so they cost no extra
simulation. The over-range and power-down rows need a whole-converter run of their own, the
recovery testbench, of about 5 CPU-minutes a corner. ``make recovery`` runs it alone at the
three corners.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Basis
   * - comparator_cm_low
     - convert.cm_min_v
     - at least 0.5 V
     - the specification's window for the comparator common mode
   * - comparator_cm_high
     - convert.cm_max_v
     - at most 0.7 V
     - the same window
   * - switch_driver_order
     - convert.order_ps
     - at least 50 ps
     - margin for the delay along the phase nets to the farthest cell, which the converter
       netlist lumps into one wire load per net
   * - driver_switch_release
     - convert.release_ps
     - at least 50 ps
     - the same margin, at the restart of tracking, where DRIVE passes a gate buffer on VREF
       that DRIVE_B does not
   * - overrange_high
     - recovery.overrange_high_code
     - at least 255
     - the code saturates above the range
   * - overrange_low
     - recovery.overrange_low_code
     - at most 0
     - the code saturates below the range
   * - overrange_recovery
     - recovery.overrange_next_error_lsb
     - at most 1 LSB
     - the typical code row's bound, for the conversion after both over-range inputs
   * - power_down_latch_reset
     - recovery.pd_decision_v
     - at most 0.108 V
     - 10 % of VDD at the lowest supply (1.08 V), so at least as tight as 10 % of VDD at every
       corner
   * - power_down_current
     - recovery.pd_current_ua
     - at most 5 uA
     - the design basis below
   * - power_down_recovery
     - recovery.pd_next_error_lsb
     - at most 1 LSB
     - the typical code row's bound, for the first conversion after release

Common mode and phase order
---------------------------

Both come from the convert testbench, so they cost no extra simulation. Each of its eight
counted conversions is read from 15 ns before its sampling instant up to its VALID.

- The common mode is (TOPP + TOPN)/2 at every rising crossing of CMP_CLK through VDD/2 in that
  window, eight per conversion and 64 per run. The deck counts the crossings in each window
  and prints them with the values.
- The input switches count as off once TRACK has fallen below 10 % of VDD and TRACK_B has
  risen above 90 % of VDD. A driver counts as on once DRIVE has risen above 10 % of VDD or
  DRIVE_B has fallen below VREF less 10 % of VDD, whichever comes first. The order is the
  first "on" less the last "off", and the figure is the smallest of the eight sampling
  instants. These thresholds hold whether DRIVE swings to VDD or to VREF.

- When tracking restarts at each VALID, the drivers must let go of the bottom plates before the
  input switches close. A driver counts as off once DRIVE has fallen below 10 % of VDD and
  DRIVE_B has risen above 90 % of VDD, and the switches count as on once TRACK has risen above
  10 % of VDD or TRACK_B has fallen below 90 % of VDD. The release is the first "on" less the
  last "off", and the figure is the smallest of the eight restarts that follow the counted
  VALIDs. These thresholds are conservative for DRIVE_B and TRACK_B, whose PMOS have their
  sources at VREF or at the input, so the figure is a lower bound of the true gap.

The deck prints the phase crossings in ps from the start of each window, because ngspice's
echo keeps only six digits. The picks are in ``benches/figures.tcl``. A conversion with other
than eight clock edges fails both common-mode figures, and an instant whose four crossings lie
more than 10 ns apart fails the order, since one of them then belongs to another instant.

Recovery testbench
------------------

``benches/recovery.sp`` is built on the converter fixture like the convert and ripple
testbenches, with the same reset (RST_N released at 110 ns) and codes counted from the first
VALID. The fixture holds PD low through 50 ohm, so the deck gives that source a pulse with
200 ps edges in its control section. The clock runs throughout.

.. list-table::
   :header-rows: 1

   * - Step
     - Input (VINP, VINN)
     - Expected
   * - conversion 1, sampled at 225 ns
     - 1.15 V, 0.05 V (+1.1 V, 10 % beyond the top)
     - code 255
   * - conversion 2, sampled at 475 ns
     - 0.05 V, 1.15 V (-1.1 V)
     - code 0
   * - conversion 3, sampled at 725 ns
     - centre of code 129
     - within 1 LSB; the odd code leaves DECISION high
   * - PD from 940 to 1090 ns
     - centre of code 124 from 950 ns
     - DECISION low at the end of PD; current averaged from 988 to 1088 ns
   * - conversion 4, sampled at 1200 ns
     - centre of code 124
     - within 1 LSB, VALID at the thirteenth rising edge after release

The post script requires exactly four VALIDs, because a VALID from the conversion that PD cut
would make five. It also requires the ideal codes of the first two inputs to lie outside 0 to
255, and DECISION to be above VDD/2 just before PD is asserted, so that the latch reset is
really shown.

Note that at slow_cold the over-range input (1.15 V) is 70 mV above VDD. The architecture's
supply rule keeps the inputs below VDD in normal use, and the junctions of the input switches
are then forward-biased by only 70 mV.

Power-down current
------------------

The figure is the VDD current less the logic branch (measured through ``vlogic`` in the
converter) and less the fixture's output-load flip-flops (measured through ``vloads``), plus
the VREF current, averaged over four clock periods. A copy of the clock buffer on its own
supply, with PD high, CMP_EN low and the converter's loads, gives the buffer's share.

We set the limit from the design, not from the measured figure:

- PD keeps the top plates on VX, so the VX divider stays on by design. Its ten rppd segments
  hold 3840 squares, 899 kohm at the bcs sheet resistance (234 ohm), which draw 1.11 uA from a
  1.0 V reference.
- The clock buffer keeps toggling the control's clock. It switches about 30 fF (the gates and
  drains on its inner node and output, 4 fF of wire and one flip-flop clock pin), which is
  1.6 uA at 1.32 V and 40 MHz.
- We leave 2 uA for the leakage of the analog blocks at 85 C.

That sums to 4.7 uA, and the row's limit is 5 uA. The row is meant to catch a block that keeps
switching in power-down, though no such fault has been run against it.

Measured figures
----------------

The rows' figures at typical, slow_cold and fast_hot are in the results table, generated from
the sign-off run that it names (datasheet, section Results), with the clock buffer's share of
the power-down current beside that current:

.. include:: results/signoff.rst

The release row has the least margin, 3.5 ps at typical. Its thresholds are conservative, as
said above, and DRIVE_B, which carries the pull-ups' enable gates of both arrays, is the last
to cross them.
