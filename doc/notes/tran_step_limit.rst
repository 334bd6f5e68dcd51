Print step limiting the time step
=================================

The first smoke run used ``tran 20p 690n`` and took 44 s of transient CPU for
36078 time points. Without a maximum step, ngspice caps the internal step at
the print step, so the run was forced to 20 ps steps everywhere, including
the long quiet stretches between clock edges.

With ``tran 0.5n 690n`` the same circuit ran in 8.7 s with 4061 points. The
breakpoints of the clock source and the digital events still place small
steps at every edge. Whole-converter testbenches should set the print step
with this in mind, since their CPU time per conversion is budgeted.

The sign-off decks for convert, ripple and offset still used a 50 ps print step, and so ran at
50 ps or less everywhere. We reran them with a larger print step through ``signoff sim`` at
typical:

.. list-table::
   :header-rows: 1

   * - Deck and print step
     - CPU
     - Figures
   * - convert, 50 ps
     - 14.7 min
     - codes 2, 131, 253, 112, 4, 200, 251, 56 (error 0 LSB), 0.0212 mW
   * - convert, 0.5 ns
     - 6.5 min
     - same codes, 0.021168 mW
   * - convert, 0.2 ns
     - 7.2 min
     - same codes, 0.021201 mW
   * - offset, 50 ps, two mismatch samples
     - 80 s
     - 0.50049 and 4.9927 mV
   * - offset, 0.2 ns, the same samples
     - 46 s
     - 0.50659 and 4.9927 mV

The breakpoints of the sources and the digital events set the steps at the edges, so the
larger print step changes the codes by nothing and the offset by 6 uV. Convert, ripple and
offset now print at 0.2 ns. The decision decks keep their 10 ps step, because they time an
edge to a few picoseconds.
