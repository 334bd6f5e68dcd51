Kickback operating point at sf and low supply
=============================================

With the driver gates on VREF, the kickback testbench found no operating point at sf, 1.08 V,
-40 C. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the
transient operating point stopped with "timestep too small" on node vdd. The same deck
converged at the seven other corners, and the cells with narrower drivers had converged at this
corner too.

Cause
-----

The driver nodes between two off devices float in track mode, and the testbench gives them a
path to ground only through the simulator's shunt (note on the operating point of the two
arrays). With 1 Tohm that path is too weak for the solver at this corner.

Fix
---

The shunt of benches/design/kickback.sp is now 0.1 Tohm (``rshunt=1e11``). Dynamic gmin
stepping then completes. The shunt draws 10 pA at 1 V, which moves a floating top plate of
0.6 pF by under 2 uV in the 100 ns of a case, and the residue is placed with the same shunt.
