Co-simulation library written as a hidden file
==============================================

The first build target ran ``ngspice vlnggen`` on ``rtl/sar_cosim.sv`` and
``rtl/sar_control.sv``. vlnggen names the library after the first argument
that ends in ``.v``, and with only ``.sv`` files it found none, so it wrote
``build/cosim/.so`` and ``build/cosim/_obj_dir``. The target's check then
failed with "vlnggen wrote no build/cosim/sar_cosim.so".

We renamed the wrapper to ``rtl/sar_cosim.v`` and pass it first. It is plain
Verilog, and Verilator reads it together with the SystemVerilog control.

While testing the fix we broke ``sar_control.sv`` on purpose in a scratch copy
of the tree. Verilator stopped with a syntax error, yet ``ngspice vlnggen``
exited with status 0 and the library from the previous build stayed in place,
so ``make cosim`` passed with a stale library. The target now removes
``sar_cosim.so`` before it calls vlnggen, and the same broken source makes it
fail.
