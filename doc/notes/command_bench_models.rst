Kit models missing in a command bench
=====================================

The first block runs of the model, started by ``signoff sim`` as a command
bench, simulated comparators and switches without a single transistor.
ngspice only printed ``Unknown model type psp103va - ignored`` and went on,
so every figure came out of a circuit of capacitors and resistors.

Cause
-----

The deck benches run with the start-up file that signoff writes, which
loads the kit's compiled OSDI models. A command bench gets the header and
the cells but no start-up file, and the ``.lib`` lines of the header name
model cards whose device code is in those OSDI files.

Fix
---

Every script that runs ngspice from a command bench (the block runs of the
model and the transistor half of the agreement bench) writes a
``.spiceinit`` with one thread and the kit's OSDI files into its own run
folder, points ``SPICE_USERINIT_DIR`` at it, and fails the run on that
warning as on any error line.
