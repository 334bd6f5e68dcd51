Top plates at the start of a converter run
==========================================

The first convert run at typical found no operating point ("timestep too small"). d_cosim
starts every control output at 0, so SAMPLE is low at time zero, the top switches are open and
the top plates have no DC path. With ``rshunt=1e12`` in the sign-off options the operating point
converged, but the shunt then held both top plates at ground.

When reset raised SAMPLE, the 1.1 pF of top plates shared charge with the 2 pF on VX, which fell
from 0.70 to 0.56 V and recovered through the 1 uA divider with a time constant near 0.6 us. The
first conversions ran with the comparator common mode near 0.48 V, below the 0.5 to 0.7 V window.

In steady state the top plates return to VX at every sampling phase and draw no net charge, so
the divider is not changed. The converter benches set both top plates to 0.70 VREF with ``.ic``,
which is where a power-up reset longer than a few microseconds leaves them. VX then reads
0.70 V at the first sampling instant.
