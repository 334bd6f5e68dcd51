Comparator integration gain with a strong tail
==============================================

The first comparator sizing had a 2 um tail at minimum length and an input
pair of 8 / 1 um. With the tail in triode the pair's gate-source voltage is
the whole input common mode, so the pair ran at about 0.4 V of overdrive and
a low transconductance for its current. We measured the
integration gain by shifting one latch NMOS threshold by 10 mV: the input
threshold moved by 3.7 mV, a gain of 2.7. The latch NMOS mismatch would then
have added about 2 mV of offset sigma, as much as the input pair, and the
threshold moved by plus or minus 0.5 mV with the last decision.

We narrowed the tail to 0.6 um so that it limits the current, and widened the
pair to 16 / 0.5 um, which keeps 8 um2 a side. The pair now integrates in
moderate inversion. The gain rose to 5.7 at typical, the latch NMOS share fell
to 1.1 mV and the history dependence to 0.3 mV. The rising output at typical
slowed from 0.6 to 0.8 ns, while the slower falling one stayed near 1 ns.

These sizing runs used a plain deck with an ideal clock and ideal inputs,
outside the project's testbenches. The figures of the final sizes are in the
comparator design note.
