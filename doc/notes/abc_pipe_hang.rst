ABC pipe hang in the control's synthesis
========================================

Two sign-off runs in a clean clone, started with an empty environment as CI starts them, never
finished the flow bench. Yosys 0.69 stood in its first ABC pass (technology mapping, after
"Extracting gate netlist of module sar_control") until signoff's 30 minute limit. Yosys waited
on a read from its pipe to yosys-abc, and yosys-abc waited in select on its own input, both at
no CPU. The same flow finished in under a minute from a shell.

Cause
-----

The terminal type. We ran the flow bench alone (``signoff sim signoff/caurel.toml flow``) under
``env -i`` with the variables of a shell added back one at a time:

============================== ========
Environment                    Result
============================== ========
as in a shell (TERM=xterm)     finished
env -i                         hung
env -i, PYTHONUNBUFFERED=1     hung
env -i, LANG=C.UTF-8           hung
env -i, TERM=dumb              hung
env -i, TERM=xterm             finished
============================== ========

Why ABC's line input needs a known terminal when it reads from a pipe was not looked into. A
public report on the OpenROAD flow scripts, "yosys-abc deadlocks on Ubuntu 24.04 (glibc 2.39)
when invoked via pipe", describes the same two waits.

Fix
---

flow/flow.tcl sets TERM to xterm before it starts the flow. The slack and power are those of
the runs before (setup 0.329 ns, hold 0.125 ns, 0.1206 mW). A first attempt, one Yosys thread
(``YOSYS_MAX_THREADS=1``), still hung and was taken out.
