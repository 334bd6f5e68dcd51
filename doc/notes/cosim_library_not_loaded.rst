Co-simulation library not loaded
================================

The first smoke run of ``benches/design/control_smoke.sp`` was started with
``ROOT`` set in the environment. ngspice expanded it in the ``.include`` line
but not in the ``simulation`` parameter of the ``d_cosim`` model, so it tried
to open ``$ROOT/build/cosim/sar_cosim.so`` literally. It printed "d_cosim
failed to load simulation binary" and ran the whole transient with every
control output held at 0. Only the missing ``VALID`` showed the fault.

The sign-off tool replaces ``$ROOT`` in decks and in the files they include.
For standalone runs we substitute the path with sed into a scratch copy of
``spice/sar_control.spice``.

Because a load failure does not stop ngspice, every testbench that uses the
control must fail when ``VALID`` never rises. The smoke test does so and exits
with status 1.
