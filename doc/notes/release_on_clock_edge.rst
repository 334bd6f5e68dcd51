Reset released on a clock edge
==============================

The first wake-up testbench released RST_N at 200 ns, which is a rising edge of
the 40 MHz clock. The control's synchroniser took that edge as the first one
after the release, so every sampling instant came 25 ns earlier than the
testbench's schedule and the run stopped on its first check.

We now release RST_N and PD 10 ns after a rising edge, and the testbench
computes each sampling instant from the first edge after the release. A
testbench that expects the control's timing should never change RST_N or PD
on a clock edge, because the outcome then depends on the input bridge's delay.
