Junctions of the across switch
==============================

Every pattern of the plate offset testbench, mid-scale included, read 0.19 to 0.25 mV of
plate offset at every corner, and the sampling-instant balance (TOPP - TOPN after the top
switches open, zero differential input, start state at mid-scale) was -0.24 mV at slow_cold,
-0.23 mV at typical and fast_hot. The comparator description records the same offset in
the decision bench, as a difference between its rising and falling plate levels.

Cause
-----

Without mismatch the two top plates are identical except for the switch across them. Its
devices had eight fingers (PMOS) and four (NMOS). With an even finger count the drain on
TOPP and the source on TOPN have different numbers of diffusion stripes, so the two plates
carry unequal junctions. When the switches open, the common-mode step of the plates turns
into a difference.

Fix
---

The across PMOS has nine fingers and the across NMOS five, so both terminals get equal
junctions. With the new top switch mid-scale reads 0.006 to 0.025 mV at the twelve corners
of the plate offset testbench, the balance is below 0.001 mV at slow_cold, typical and
fast_hot. The decision bench's plate difference after sampling (sampled_plate_mv) reads
0.005 mV at slow_cold and 0.008 mV at typical with the new switch, from
``signoff sim signoff/caurel.toml decision --corner slow_cold,typical``. That bench was not
run with the old switch here. The figures are in the DAC description, section Top-plate
leakage.
