Real-number model
=================

The model converts long records that the transistors cannot, the SNDR near Nyquist first among
them. It is the control's own RTL (``rtl/sar_control.sv``, instantiated unchanged in
``model/caurel_model.sv``) around ``caurel_analog_model`` (``model/analog_model.sv``), a
real-number model of the sampling network, the two DAC arrays and the comparator. Verilator
builds it with its testbench ``model/model_tb.sv`` into ``build/model/caurel_model``
(``make model``). Its parameters come from block runs on the transistors at the same corner,
written to a parameter file by ``model/blocks.tcl``.

Equations
---------

The model uses the conventions of the transistors: INP is TOPN, and Q high sets the bit.

- Sampling. When SAMPLE falls, the differential input x = VINP - VINN is stored as
  s = x - (tau + tau2 x^2 + tau4 x^4) dx/dt + track_offset. A DC input is stored with the
  static error only, and a sine with the lag and the odd distortion of the switches. The P
  array's bottoms hold cm + s/2 and the N array's cm - s/2.
- Sampled thermal noise. The top switch opens first, and each top plate keeps the thermal
  charge of its whole capacitance, so each plate takes a fresh draw of N(0, kT/C) in voltage
  at every sampling instant, with C = sum C_i + C_top of its side and T the corner's
  temperature. The bottom switches open after it and add nothing, since the floating top
  plate keeps its charge. The draw is switched with the comparator noise (``+noise``).
- DAC. Each half i of each array has C_i = units_i unit_ff (1 + e_i), with e_i drawn once from
  N(0, unit_sigma^2 / units_i) by a fixed seed. Each bottom then goes to VREF or ground by its
  start state and DOWN line, and charge conservation gives each top plate
  TOP = VX + sum C_i (V_i - V_i,sampled) / (sum C_i + C_top) + v_kTC, where C_top is the
  plate's other capacitance and v_kTC its sampled thermal noise.
- Comparator. On a falling CLK edge with CMP_EN high and PD low it takes v = TOPN - TOPP plus a
  fresh noise draw, and Q follows v > offset after
  t_d = t_1mV + tau_regeneration ln(1 mV / abs(v - offset)). A decision that would land after
  the next rising edge is dropped, so the control reads the previous Q, as the S-R latch holds
  it. PD forces Q low at once.

The model reads its input's slope from a quadratic through the last three updates of VINP and
VINN when they are at most 1 ns apart. The testbench updates a sine every 0.1 ns, and an input
held for longer has a slope of exactly zero.

Block runs
----------

``model/blocks.tcl`` runs five decks of ``model/blocks/`` and the trim search of the offset
bench, one after the other on one ngspice thread, from the corner's header and netlists (the
comparator as its extraction). It writes its own start-up file with the kit's OSDI models,
because a command bench gets none (see the note on kit models missing in a command bench).

================ ===============================================================================
Block            Measurement
================ ===============================================================================
noise check      the kit's MOS drain noise against 4kT gm and rppd against 4kTR in ``.noise``,
                 before the noise estimate relies on them
DAC              unit capacitance from a step on one dac_unit, and the top plate's other
                 capacitance from an antiphase step on the plates with the top switch and the
                 comparator; unit counts read from ``spice/dac_array.spice``; the unit's
                 sigma from the kit's cap_cmim mismatch law, 1 % / sqrt(A/um2)
offset           the trim search of the offset bench, on the corner's netlist without mismatch
decision         the comparator with its clock buffer and a flip-flop load, timed from the
                 falling CLK edge at overdrives of 0.1, 1 and 10 mV, both polarities;
                 t_1mV and tau_regeneration fitted to delay against ln(overdrive), the slower
                 polarity kept
noise            ``.noise`` on a copy of the comparator held in its integration phase with the
                 latch pair open, integrated over the integration window taken from a
                 transient of the real comparator (an estimate, R8 of the design review)
track            a transient of both arrays with their drivers, the top switch, the phase
                 generator and VX at the test frequency with a 2.0 Vppd sine, sampled at
                 spread phases with changing previous DAC states; the lag terms and the static
                 offset fitted by least squares
================ ===============================================================================

The noise estimate reads the held copy's output noise between the output nodes, divides it by
the integration gain, and weights it with the integrator's sinc^2 window of the integration
time, from CMP_CLK crossing VDD/2 to the drains' common mode reaching VDD/2. The held copy's
output reset devices carry the pair's current, and their noise is left out. With it the
figure reads 0.46, 0.35 and 0.59 mV at typical, slow_cold and fast_hot, against 0.25, 0.20 and
0.29 mV without.

The model bench (``model/model.tcl``) then runs the model on 1024 samples of a 2.0 Vppd sine
at bin 509 (1.988 MHz) with the corner's offset, noise and mismatch, seed 1, and writes the
codes to ``codes.txt`` in its run folder. It runs the same record again with the offset set to
7.5 mV (R9 of the design review). ``model/sndr.py`` takes the FFT of each whole record, with no
window because the tone is coherent, and prints the SNDR, SFDR and ENOB.

The agreement bench (``benches/agreement.tcl``) repeats the block runs, runs the convert deck
on the corner's netlists, and converts the same eight inputs with the model. The transistor
run has no mismatch and no noise, so the model runs without its draws there.

Results
-------

The parameters and figures of the model at each corner, as the sign-off run's model bench
printed them:

.. include:: results/model.rst

The kT/C term is about 0.13 mV rms at the input, a sixtieth of an LSB, so it moves the SNDR by
a few hundredths of a dB; the model bench at typical read 49.655 dB with it on the files of
commit 92a9917 (``signoff sim signoff/caurel.toml model --corner typical``) against 49.677 dB
without it in the sign-off run of commit e5ce994.

On the files of commit 5732724 the decision times included the clock buffer (166, 243 and
122 ps), and without it they were within 20 ps of the decision bench's. The top plates' attenuation measured in the track run
agrees within 1e-4 with 256 unit_ff / (256 unit_ff + C_top).

At slow_cold the input switches are weakest at mid-supply, and the lag peaks near zero input.
On the files of commit 5732724, before the input switch was widened, a law with a constant and
a square term left 1.1 mV rms of the 16 samples unexplained, and the fourth-order term with 24
samples brought this to 0.71 mV rms; what remains is sharper than the law can follow near the
zero crossings. The wider switch lowered it to the residual of the table above. The fitted law
is meant for the test tone's amplitude only.

SNDR on transistors
-------------------

The SNDR row is judged on the model. This design run measures the SNDR once on the whole
converter's transistors, with the drawn comparator's extraction and the other blocks'
schematics, and sets the model beside it::

    make sndr-transistors

The record is 128 conversions of a 2.0 Vppd sine at bin 63 (1.969 MHz), split into 16
segments of 8 conversions (``benches/design/sndr_segment.sp``), each starting from reset with
VX at its operating point and the top plates at VX, as the convert bench does. A conversion
keeps no memory of the last, so each segment's sine is advanced by the 2 us of the segments
before it, and conversion j of segment s samples the sine where conversion 8 s + j of one
record would. ``signoff sim benches/design/design.toml sndr_segment --corner typical,slow_cold
--at segment=0,...,15 -j 3`` runs them, one ngspice thread and one run folder a segment. The
last step, ``make sndr-compare``, runs the model bench at both corners for its parameter files
and ``benches/design/sndr_record.py``, which joins the segments into one record, measures it
with ``model/sndr.py``, and runs the model on the same record: the model's bench has the
transistor benches' clock, reset release and sine phase, so it samples the same instants. The
model runs once without noise and mismatch, as the transient has none, and once with the
corner's noise and capacitor mismatch (seed 1), as the sign-off model bench runs.

The segments ran on the circuits of commit 3d3f7ee with the deck of commit 0d543b4: 83 min of
wall time on three cores, 242 min of CPU. The comparison ran the model of commit 92a9917, with
its kT/C term. The summary file that the table is generated from was written by
``make sndr-compare`` after the segments, since the target learned to write it while they ran.

.. include:: results/transistor_sndr.rst

Both differences are below 1 dB: the transistors read 0.58 dB below the model without noise
at typical and 0.32 dB below it at slow_cold. A harmonic fit to the two records (a least-squares
sine with its second and third harmonics, on the codes of this run) shows where the transistors
lose. Their third harmonic is -58.9 dBc at typical and -54.3 dBc at slow_cold, against -67.2
and -61.9 dBc in the model. Against the 49.92 dB of an ideal 8-bit quantiser, that much third
harmonic alone costs 0.52 dB at typical and 1.35 dB at slow_cold, about what the transistors
lose (0.47 and 1.21 dB). The model's lag law thus leaves out part of the converter's odd
distortion, more at slow_cold, in line with the track residual of the parameter table (design
review A9), and its SNDR is somewhat optimistic. The model's own shortfall at slow_cold (0.89
dB against 0.27 dB from its fitted third harmonic) is not explained by this fit; a 128-code
record's quantisation noise varies by a few tenths of a dB with the tone's phase, as the
model's 50.03 dB at typical, above the ideal quantiser, shows.

The fit also puts the transistors' sampling instant 0.32 ns (typical) and 0.41 ns (slow_cold)
after the model's. That delay moves codes near their transitions, so 45 and 55 of the 128
codes differ from the model's, each by 1 LSB and correlated with the input's slope, but it
adds no error power to a coherent tone. Segmenting leaves each segment's first conversions
with the common mode of a start from reset, unlike an unbroken record; those first
conversions differ from the model in 5 and 8 of 16, against 40 and 47 of the other 112, which
a record this short cannot tell apart.

The SNDR falls with the offset as the 2.0 Vppd tone clips one end of the range. At typical the
plot run of commit 5732724 (datasheet, section Curves) read 48.2 dB at 6 mV, 46.7 dB at 10 mV and 45.8 dB at 12 mV, so the 46 dB limit is
crossed near 11.4 mV, five sigma of the comparator's measured offset (2.09 mV).
