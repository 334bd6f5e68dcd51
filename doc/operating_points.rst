Operating points, over-range and power-down
===========================================

The converter depends on four operating points that no locked row reads. The comparator's
input common mode must stay inside the specification's 0.5 to 0.7 V window at every decision.
The DAC drivers may move the bottom plates only after the input switches have opened. An input
beyond the range must give code 0 or 255 and leave the next conversion clean. Power-down must
reset the S-R latch, draw little current while the clock keeps running, and give a correct
first code after release. We hold each of them with a project row of the sign-off
configuration at typical, slow_cold and fast_hot. They answer findings A10, A11, A12 and A14 of
the design review of the architecture plan (section Review of the built converter).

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
converter), plus the VREF current, averaged over four clock periods. The fixture's output-load
flip-flops on DOUT7, DOUT0 and VALID are clocked and draw from the same VDD source. The deck
therefore holds copies of them on a supply of their own, clocked alike and with D low as DOUT
and VALID are in power-down, and subtracts their current. A copy of the clock buffer on its own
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

All runs are on the committed design at commit ed2f7c9, with the files of this note not yet
committed. The convert figures come from
``signoff sim signoff/caurel.toml convert --corner typical --out build/work_rows/convert_typical``,
and the recovery figures from
``signoff sim signoff/caurel.toml recovery --corner typical,slow_cold,fast_hot -j 2 --out build/work_rows/recovery``.
The convert bench was run at typical only, so the common-mode and order rows have no figure at
slow_cold and fast_hot yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - cm_min_v (V)
     - 0.6227
     - not run
     - not run
     - at least 0.5
   * - cm_max_v (V)
     - 0.6461
     - not run
     - not run
     - at most 0.7
   * - order_ps
     - 196
     - not run
     - not run
     - at least 50
   * - overrange_high_code
     - 255
     - 255
     - 255
     - at least 255
   * - overrange_low_code
     - 0
     - 0
     - 0
     - at most 0
   * - overrange_next_error_lsb
     - 0
     - 0
     - 0
     - at most 1
   * - pd_decision_v (V)
     - 3.3e-7
     - 2.0e-8
     - 1.25e-5
     - at most 0.108
   * - pd_next_error_lsb
     - 0
     - 0
     - 0
     - at most 1
   * - pd_current_ua
     - 2.51
     - 2.24
     - 3.16
     - at most 5
   * - of which VREF (uA)
     - 1.00
     - 0.92
     - 1.11
     -
   * - of which clock buffer copy (uA)
     - 1.49
     - 1.32
     - 1.92
     -
   * - output-load flip-flops, not counted (uA)
     - 1.91
     - 1.68
     - 2.50
     -

Every row was met where it was run. The clock buffer and the divider account for all but 0.02
to 0.13 uA of the power-down current, so leakage is far below its allowance. The same run gave
error_lsb 0 and power_mw 0.0212 at typical, as before the common-mode and order measurements
were added. Note that power_mw reads the same VDD source as the output-load flip-flops, so it
includes about 2.3 uW (1.91 uA at 1.2 V) that is not the macro's.

The convert run took 6 min 22 s of wall time and 381 s of CPU. The three recovery runs took
9 min 10 s of wall time with two at a time and 823 s of CPU, about 275 s each at every corner.
