Operating point of the two arrays
=================================

The testbench with both DAC arrays, the top switch and the phase generator found no operating
point at slow_cold with the default sparse solver ("timestep too small", trouble with node
vdd). Each array alone converged. The network starts in track mode, so every top and bottom
plate has a DC path, but the driver's inner nodes between two off devices float.

KLU found the operating point, but the transient then crawled at picosecond steps at slow_cold
and typical (under 10 ns simulated in two minutes). With the default solver and
``rshunt=1e12`` the same run takes about two minutes for all seven transients. A 1 Tohm shunt
draws 1 pA at 1 V and moves a floating top plate by less than 1 uV in a conversion.

We use ``rshunt=1e12`` in benches/design/sampling.sp. The whole converter has the same
floating nodes, so its testbenches may need the same option.
