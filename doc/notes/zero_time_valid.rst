VALID pulse of zero width in the logic bench
============================================

The planted control fault that takes ``PD`` only through the release
synchroniser passed the logic bench's case of ``PD`` rising 1 ns after rise 8
at code 131, which was written to catch exactly that slip.

Cause
-----

The bench runs the control with zero delays. With the fault the synchronised
clear lands on the same rising edge as rise 0, so ``VALID`` rose and fell in
the same time step, and a check of ``VALID`` at a later instant saw it low.
The transistors, with real clock-to-output and reset delays, would show a
pulse.

Fix
---

The bench now also checks every output against its reset value after each
rising edge while ``PD`` or ``RST_N`` is held. The fault fails 65 of 580
checks, and the control itself passes all 571 of its checks.
