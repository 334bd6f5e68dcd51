ABC pipe hang in the control's synthesis
========================================

In one sign-off run, made in a clean clone while the whole-converter benches kept every core
busy, the flow bench never finished. Yosys 0.69 stood in its first ABC pass (technology mapping,
after "Extracting gate netlist of module sar_control") for more than 20 minutes. Yosys waited on
a read from its pipe to yosys-abc, and yosys-abc waited in select on its own input, both at no
CPU. The same flow finished in under a minute three times before and after, with and without an
empty environment.

Cause
-----

Not proven here. Yosys 0.69 runs ABC as child processes that it drives through pipes, and it
can start several of them from different threads. A public report against the OpenROAD flow
scripts (issue 4267, "yosys-abc deadlocks on Ubuntu 24.04 (glibc 2.39) when invoked via pipe")
describes the same two waits on newer C libraries, and this machine has glibc 2.41. A pipe end
that one thread's child inherits from another thread's fork would keep a sibling ABC waiting
for input that never ends, which fits a hang that comes and goes.

Fix
---

flow/flow.tcl sets ``YOSYS_MAX_THREADS`` to 1, so Yosys starts one ABC at a time. The
netlist, slack and power are those of the runs before (setup 0.329 ns, hold 0.125 ns,
0.1206 mW from ``make flow``). One later sign-off run passed with it. A single run cannot show
that the hang is gone, so the note stays with the flow until more runs have passed.
