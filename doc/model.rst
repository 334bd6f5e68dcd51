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
- DAC. Each half i of each array has C_i = units_i unit_ff (1 + e_i), with e_i drawn once from
  N(0, unit_sigma^2 / units_i) by a fixed seed. Each bottom then goes to VREF or ground by its
  start state and DOWN line, and charge conservation gives each top plate
  TOP = VX + sum C_i (V_i - V_i,sampled) / (sum C_i + C_top), where C_top is the plate's other
  capacitance.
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

The figures below come from ``signoff sim signoff/caurel.toml model --corner
typical,slow_cold,fast_hot -j 3`` on the files of commit 5732724. The block runs took 166 to
167 s of CPU a corner, 107 to 109 s of it in the track transient.

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - Comparator offset (mV)
     - -0.134
     - -0.037
     - -0.232
   * - Comparator noise, estimate (mV rms)
     - 0.251
     - 0.199
     - 0.293
   * - Decision time at 1 mV from the CLK edge (ns)
     - 1.204
     - 1.797
     - 0.968
   * - Regeneration time constant (ns)
     - 0.105
     - 0.175
     - 0.083
   * - Integration window (ns)
     - 0.272
     - 0.382
     - 0.235
   * - Unit capacitance (fF)
     - 2.168
     - 2.366
     - 1.970
   * - Unit sigma (%)
     - 0.870
     - 0.870
     - 0.870
   * - Other top-plate capacitance (fF)
     - 77.4
     - 77.8
     - 77.0
   * - Track offset (mV)
     - 0.205
     - 0.170
     - 0.201
   * - tau, tau2, tau4 (ns, ns/V2, ns/V4)
     - 0.113, -0.143, 0.070
     - 0.368, -1.390, 1.242
     - 0.052, -0.007, -0.011
   * - Track fit residual (mV rms)
     - 0.054
     - 0.715
     - 0.054
   * - Third harmonic of the lag law at 1 V peak (dBc)
     - -71.0
     - -56.9
     - -86.4
   * - SNDR (dB)
     - 49.66
     - 48.70
     - 49.68
   * - SFDR (dB)
     - 66.1
     - 56.5
     - 67.6
   * - ENOB (bits)
     - 7.96
     - 7.80
     - 7.96
   * - SNDR at a 7.5 mV offset (dB)
     - 47.64
     - 46.98
     - 47.62

The decision times include the clock buffer (166, 243 and 122 ps), and without it they are
within 20 ps of the decision bench's. The top plates' attenuation measured in the track run
agrees within 1e-4 with 256 unit_ff / (256 unit_ff + C_top).

At slow_cold the input switches are weakest at mid-supply, and the lag peaks near zero input
(about 0.5 ns there against 0.1 ns at 0.5 V). A law with a constant and a square term left
1.1 mV rms of the 16 samples unexplained. The fourth-order term and 24 samples bring this to
0.71 mV rms (0.09 LSB), and what remains is sharper than the law can follow (about 1.65 mV at
the zero crossings). The fitted law is meant for the test tone's amplitude only, because it
goes slightly negative between 0.6 and 0.85 V.

The SNDR falls with the offset as the 2.0 Vppd tone clips one end of the range. At typical the
model reads 48.2 dB at 6 mV, 46.7 dB at 10 mV and 45.8 dB at 12 mV, so the 46 dB limit is
crossed near 11.4 mV, five sigma of the comparator's measured offset (2.09 mV).
