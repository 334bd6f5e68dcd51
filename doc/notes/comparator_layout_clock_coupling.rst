Cross-coupling track picks up the reset clock
=============================================

The first cut of the drawn comparator was DRC and LVS clean, but the decision
testbench on its extraction stopped at typical with "the setting decisions
left Q at the wrong level". The -1 mV decision after power-down came out high.
In a scratch copy of the deck the same decision came out right at -2 mV, so
the layout had added between 1 and 2 mV of offset towards a high decision.

The extraction showed 0.280 fF from ``CLK`` to ``reset_b`` against 0.212 fF to
``set_b``. The cross-coupling ran on two Metal1 tracks, ``set_b`` on the lower
one and ``reset_b`` on the upper one, 0.9 um below the gates of the reset
PMOS. With the tracks exchanged in a scratch copy the two figures exchanged,
and with the tracks removed they were equal, so the upper track was taking
the extra fringe to the reset gates. When ``CLK`` rises it lifts ``reset_b``
by more than ``set_b``, which gives the latch NMOS on the ``set_b`` side more
gate drive when regeneration starts.

The tracks now change places at the centre line, and ``reset_b`` crosses over
on Metal2. Each output runs half its length on each track, the coupling is
0.251 fF to ``set_b`` and 0.258 fF to ``reset_b``, and the decision testbench
passes at 1 mV with 1.04 ns at typical (``signoff sim signoff/comparator.toml
decision --corner typical``).
