Comparison in an ngspice let
============================

A control line ``let z = (j >= 2 or y < 1)`` printed "No such file or
directory" and left ``z`` undefined. ngspice reads ``>`` and ``<`` in a
``let`` as redirection, so ``< 1)`` was taken as a file to read and the
comparison was lost. In an ``if`` or ``while`` condition the same operators
work.

In ``let`` lines we use ``gt``, ``lt``, ``ge`` and ``le`` instead, as the
converter benches already do for their code bits.
