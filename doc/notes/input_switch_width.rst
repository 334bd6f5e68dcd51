Input switch width with the larger drivers
==========================================

With the driver gates on VREF and the drivers at 0.12 um a unit, the sampling run read an input
track lag of 0.607 ns at slow_cold_trough (ss, 1.06 V, -40 C) with the input switch at its first
width of 0.11 um a unit. The budget is 0.5 ns, and the previous drivers had given 0.58 ns.

Cause
-----

The switch was sized on the bare unit capacitance. The bottom-plate strap (25 fF on a 64-unit
half) took the lag past the budget first (note on the input track lag with the bottom-plate wire
loads), and the enable devices of the wider drivers add their drain junctions to every bottom
plate.

Fix
---

We widened the switch at the same length. At slow_cold_trough the lag read 0.489 ns at 0.14 um
and 0.412 ns at 0.17 um a unit, from a copy of benches/design/sampling.sp with the widths as
parameters. We took 0.16 um (Wp 0.32 um), which gives 0.435 ns at slow_cold_trough, 0.381 ns at
slow_cold and 0.098 ns at typical with the committed cells::

    SPICE_USERINIT_DIR=build/design ngspice -b benches/design/slow_cold_trough.inc benches/design/sampling.sp

The phase energy at typical rose from 0.89 to 1.34 pJ a conversion, with the larger driver
enable gates included.
