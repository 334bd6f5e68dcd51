Comparator regeneration at slow_cold
====================================

With the narrow tail in place and both latch pairs at 2 / 0.5 um, the
comparator took 1.73 ns to resolve 1 mV at ss, -40 C with VDD at 1.06 V,
against the 1.5 ns design figure of the Caurel architecture, section Budgets.
The waveforms showed the outputs hovering near 0.57 V for about 0.6 ns. There
the latch PMOS see about 0.5 V of gate drive against a threshold near
0.45 V, so the loop gain of the pair is small.

Widening the latch to 3 um made it slower (1.85 ns), because the extra drain
and gate capacitance outweighed the gain in current. What helped was a
shorter PMOS (0.35 um), a narrower NMOS (1.5 um at 0.5 um) and a slightly
wider tail (0.6 um). Together they gave 1.42 ns in the sizing deck and
1.39 ns in the decision testbench with the clock buffer, the top-plate
sources and the flip-flop load. The latch NMOS stays at 0.5 um because a
shorter one raises its threshold at slow_cold and its offset share.

Note that ss at 85 C is slower than ss at -40 C for this circuit (1.47 ns
against 1.32 ns at 1.08 V), so the hot slow crossing must stay in the set of
runs made before the corners are closed.
