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
