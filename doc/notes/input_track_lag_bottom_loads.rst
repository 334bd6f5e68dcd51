Input track lag with the bottom-plate wire loads
================================================

Once every bottom plate carried its estimated strap (25 fF on a 64-unit half,
about 17 % of its capacitance), the sampling run's differential input track
error at slow_cold rose from 5.7 to 6.48 mV for a 1 V peak at 2 MHz. Read as a
time constant that is 0.52 ns, against the 0.5 ns R_on C budget of the input
switch, and 0.58 ns with VDD at 1.06 V.

Cause
-----

The input switch was sized on the bare unit capacitance, with 0.40 ns of R_on C
at slow_cold in the switch sweep. The strap adds to the load of every half in
proportion to its size, so the lag grows by about the same share.

Status
------

Not mended. The budget stands for a third harmonic below -56 dBc at 2 MHz, and
most of the measured lag is linear, which only shifts the phase of the
samples. The harmonic part must be taken from the track-error block run of the
model before the switch is widened, because a wider switch adds gate charge
and kick. The case stands in ``signoff/pending``.

The model's track block run has since separated the harmonic part. On the
whole sampling network at the test frequency it puts the third harmonic at
-56.9 dBc at slow_cold, within the budget, and -71.0 dBc at typical (note on
the real-number model, section Results). The switch is therefore kept, and
the R_on C figure stays listed because it still reads above its number.

The switch has since been widened from 0.11 to 0.16 um of NMOS a unit (0.32 um of PMOS), once
the DAC drivers had moved to gates at the reference level. The sampling run now reads
0.381 ns at slow_cold and 0.435 ns at slow_cold with VDD at 1.06 V (note on the input switch
width), so the R_on C figure is met.
