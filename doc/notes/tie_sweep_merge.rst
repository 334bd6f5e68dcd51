Slow disc sweep around a guard ring
===================================

The LU.b distance is found by bisection, sweeping a 256-sided disc around the
ties at each step. With ``Region.minkowski_sum`` a single ring tie took 4.2 s,
about 0.3 s a step, because the region merges the overlapping sums of the
ring's sides.

The ties are now split into convex pieces, each piece is summed with the disc
on its own, and the sums are left unmerged, since the boolean that follows
handles overlaps. The same case takes 0.6 s and gives the same 10 um.
