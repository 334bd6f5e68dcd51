Corner crossings and whole-converter mismatch
=============================================

The locked corners pair slow transistors with low supply and cold, and fast
transistors with high supply and heat. The specification's ranges also allow
the crossings below, so we ran each block's shortest bench once at each of
them, outside CI.

========================= =========== ======= =========== =====================
Crossing                  Transistors VDD (V) Temperature Resistors, capacitors
========================= =========== ======= =========== =====================
slow_hot                  ss          1.08    85 C        wcs
fast_hot_low_vdd          ff          1.08    85 C        bcs
slow_cold_fast_passives   ss          1.08    -40 C       bcs
fast_hot_slow_passives    ff          1.32    85 C        wcs
slow_cold_trough          ss          1.06    -40 C       wcs
========================= =========== ======= =========== =====================

The HBT corner follows the passives, and no HBT is used. slow_cold_trough is
slow_cold at the trough of 40 mVpp of supply ripple.

The decision bench runs through signoff, with the crossings added as corners
in benches/design/design.toml, which includes the sign-off configuration. The
sampling and kickback testbenches take the corner files of the same names in
benches/design/. One command makes all runs, five at a time, and keeps the
logs in build/design/crossings::

    make crossings

The figures below come from ``make crossings CROSSING_CORES=3`` on commit
9ad1184, with the files of this note not yet committed. At that commit the
decision bench simulates the comparator from the capacitance-only extraction
of its drawn layout, and the sampling and kickback testbenches include its
schematic. For comparison, the locked corners were run at the same commit
with ``signoff sim signoff/caurel.toml decision``, ``make sampling`` and
``make kickback``. The run took 302 s (755 s of CPU) for the ten decision
runs and 1583 s (3996 s of CPU) for the ten design runs.

Decision bench
--------------

Every timed decision saw 1.000 mV at the plate (``plate_rise_mv`` and
``plate_fall_mv`` within 0.1 uV of 1 and -1). The limit on ``delay_ns`` is the
specification's 2.5 ns.

============================== ======== ============= ============= ======= =========
Corner                         delay_ns delay_rise_ns delay_fall_ns kick_mv energy_fj
============================== ======== ============= ============= ======= =========
slow_hot                       1.717    1.426         1.717         0.18    127
fast_hot_low_vdd               1.185    0.948         1.185         0.75    157
slow_cold_fast_passives        1.530    1.347         1.530         0.25    106
fast_hot_slow_passives         0.853    0.714         0.853         2.05    230
slow_cold_trough               1.619    1.424         1.619         0.21    103
slow_cold_trough at 85 C       1.798    1.494         1.798         0.18    122
typical                        1.037    0.864         1.037         1.64    157
slow_cold                      1.533    1.346         1.533         0.22    106
fast_hot                       0.852    0.713         0.852         2.37    229
Limit                          2.5
============================== ======== ============= ============= ======= =========

The sign-off row ``decision_time_slow_hot`` adds 85 C to every corner that
``--corner`` names, which gave the row at ss, 1.06 V and 85 C. It is the
slowest case, with 0.70 ns of margin. Heat slows this comparator more than
cold does at ss (1.72 against 1.53 ns at 1.08 V), as the note on comparator
regeneration at slow_cold found on the schematic. The passives barely matter
to the comparator.

On the comparator's schematic (commit a8f409b) the five crossings gave 1.465,
1.030, 1.314, 0.744 and 1.388 ns in the order of the table, and the hot
trough 1.533 ns. The extraction adds 15 to 17 %.

Sampling network
----------------

The track error at 40 ns is the worst of the twelve 64-unit halves from
either rail to 0.5, 0.6 and 0.7 V. The top-plate and input track errors are
amplitudes for a 1 V peak differential input at 2 MHz, and the time constant
beside each is the amplitude over 2 pi f times 1 V, so that it can be held to
the budgets of the notes on the sampling network and DAC and on the input
switch.

========================= ============= ============= ================== ==================
Corner                    Track error   Track error   Top-plate error    Input error
                          at 2 ns (LSB) at 40 ns      (mV, ns)           (mV, ns)
                                        (LSB)
========================= ============= ============= ================== ==================
slow_hot                  0.42          1.3e-5        1.47, 0.117        3.96, 0.315
fast_hot_low_vdd          0.05          3.3e-4        0.58, 0.046        1.71, 0.136
slow_cold_fast_passives   0.57          0             1.68, 0.133        5.74, 0.457
fast_hot_slow_passives    0.01          2.2e-4        0.49, 0.039        1.09, 0.086
slow_cold_trough          1.18          0             1.97, 0.157        7.30, **0.581**
slow_cold                 0.83          0             2.02, 0.161        6.48, **0.516**
typical                   0.09          1.3e-5        1.00, 0.080        1.61, 0.128
fast_hot                  0.01          2.2e-4        0.40, 0.032        0.97, 0.077
Budget                                  0.5           0.2 ns at          R_on C 0.5 ns at
                                                      slow_cold          slow_cold, 0.2 ns
                                                                         at typical
========================= ============= ============= ================== ==================

The phases keep their order at every crossing. The gaps are between 50 %
crossings, and VX is read before tracking and at the sampling instant.

========================= ========= ========= ========= ========= ========== ========== ==============
Corner                    DRIVE to  DRIVE to  TOP to    TRACK to  DRIVE_B    VX change  Phase energy
                          TOP (ps)  TRACK     TRACK     DRIVE     lag (ps)   at sample  (pJ)
                                    (ps)      (ps)      (ps)                 (mV)
========================= ========= ========= ========= ========= ========== ========== ==============
slow_hot                  627       1387      944       575       151        0.04       0.70
fast_hot_low_vdd          430       942       668       376       93         -0.22      0.80
slow_cold_fast_passives   598       1287      883       551       159        0.22       0.68
fast_hot_slow_passives    312       697       518       272       59         -0.21      1.19
slow_cold_trough          633       1355      929       581       170        0.17       0.66
========================= ========= ========= ========= ========= ========== ========== ==============

The kick on VX when tracking starts is 14 to 33 mV, the largest at
fast_hot_low_vdd, and is gone at the sampling instant. TRACK_B rises 32 to
102 ps before TRACK falls, and TOP_B within 36 ps of TOP.

The input track error misses its budget at slow_cold_trough, and at the
locked slow_cold as well. The commit 9ad1184 added 25 fF of strap to each
64-unit bottom plate (about 17 % of its capacitance), and slow_cold rose from
the 5.7 mV recorded in the note on the sampling network and DAC to 6.48 mV. The budget is an R_on
C figure whose basis is a third harmonic below -56 dBc at 2 MHz. The lag
measured here is mostly linear, and its harmonic part has not been separated,
so whether the harmonic budget is missed is not known. This is listed below.

DAC drivers against the comparator kick
---------------------------------------

The worst error is the largest move of the plate difference against a
1.5 mV residue within 0.5 ns of the comparator edge, and the budget is the
1 mV that the DAC drivers were sized for. The time constants are those of a
64-unit half.

========================= ======= =========== =========== ========= ========== ==========
Corner                    Ratio k End-pattern Mid-pattern Wrong of  Fall       Rise
                                  error (mV)  error (mV)  24        tau (ns)   tau (ns)
========================= ======= =========== =========== ========= ========== ==========
slow_hot                  0.887   0.53        0.17        0         0.220      0.185
fast_hot_low_vdd          0.867   **1.86**    0.26        **4**     0.146      0.102
slow_cold_fast_passives   0.868   0.36        0.26        0         0.188      0.164
fast_hot_slow_passives    0.888   0.59        0.20        0         0.111      0.123
slow_cold_trough          0.887   0.48        0.22        0         0.224      0.179
slow_cold                 0.887   0.35        0.22        0         0.208      0.181
typical                   0.879   0.82        0.23        0         0.128      0.144
fast_hot                  0.869   0.59        0.22        0         0.100      0.111
Budget                            1           1           0         1.2        1.2
========================= ======= =========== =========== ========= ========== ==========

The VREF charge over the pattern step and three decisions is 542 to 586 fC,
and the phase generator's over sampling 428 to 589 fC.

Failure at fast_hot_low_vdd
---------------------------

At ff, 1.08 V and 85 C the end-of-range patterns fail. Two of four decisions
at -1.5 mV (code 0 pattern) and two of four at +1.5 mV (code 255 pattern) come
out wrong, with 1.86 and 1.73 mV against the residue. The circuit was not
changed.

The pull-down of each half is two NMOS whose gates swing to VDD, and the
pull-up is two PMOS whose source is VREF, with their n-well at VDD. At low
VDD the NMOS lose gate drive, while the PMOS keep 1.0 V of gate drive and
lose most of their body bias. The fall time constant rose from 0.100 ns at
fast_hot to 0.146 ns, and the rise time constant stayed near 0.1 ns. At the
ends of the range one array's bottoms sit on the pull-downs and the other's
on the pull-ups, so the 44 ps between them turns the comparator's
common-mode kick into a difference, as the note on the DAC drivers against
the comparator kick describes.
The Wp = 3.5 Wn ratio keeps the two within 27 ps at the locked corners,
where the fast process comes with 1.32 V. slow_hot and slow_cold_trough show
35 and 45 ps and still pass with 0.53 and 0.48 mV, because the slow
comparator's kick is smaller and slower. The failure needs both the fast
comparator and the low supply.

The same patterns also show a static plate offset before any decision. The
first placement of the residue missed by 2.8 to 3.0 mV at the code 0 pattern
and by -2.4 to -2.5 mV at the code 255 pattern, against 0.1 to 0.3 mV at every
other corner and for the mid-scale pattern. The testbench corrects it before
the decisions, so it does not cause the wrong decisions above. It appears
only where the plate difference is large (about 0.86 V between sampling and
the pattern step). A likely source is leakage of the switch across the top
plates, whose PMOS gate sits at VDD while the upper plate is near 1.04 V, so
it is barely off at 1.08 V. This has not been confirmed.

In the whole converter the crossing costs one code. The convert bench at the
same commit read code 2 as 3 at fast_hot_low_vdd (1 LSB, the first
conversion after reset) and all eight codes right at fast_hot::

    signoff sim benches/design/design.toml convert --corner fast_hot_low_vdd
    signoff sim signoff/caurel.toml convert --corner fast_hot

They took 810 and 1032 s of CPU. An error of 1 LSB is within the
specification's 2 LSB at every corner, but the driver budget is missed, so
the case stayed open in the note on the DAC drivers at a fast process and
low supply. Both failures of this crossing have since been worked on (section Ends of the
range).

Mismatch of the whole converter
-------------------------------

Mismatch turns common-mode supply ripple into a difference, so we ran the
ripple and convert benches with five fixed-seed mismatch samples at
typical::

    make mismatch

This runs ``signoff sim signoff/caurel.toml BENCH --corner typical
--samples 5`` for both benches side by side on three and two cores. signoff
takes the kit's mismatch model sections and seeds sample N with ``seed=N``,
and the nominal run comes with the samples. The run was made on commit
a8f409b, with a sign-off row for the decision bench not yet committed, which
these benches do not use. At that revision the comparator is simulated from
its schematic, and the DAC array has no bottom-plate wire loads. Ripple took
2196 s (6439 s of CPU) and convert 2347 s (4629 s of CPU).

Ripple holds a mid-scale input (centre of code 128) with 40 mVpp of 1.1 MHz
on VDD. Every sample gave one code in all twelve conversions.

=========== ============================== ===========
Sample      Codes, conversions 1 to 12      code_spread
=========== ============================== ===========
nominal     128 in all twelve              0
1           129 in all twelve              0
2           128 in all twelve              0
3           128 in all twelve              0
4           128 in all twelve              0
5           128 in all twelve              0
Limit                                      2
=========== ============================== ===========

Convert converts eight DC inputs at code centres.

=========== === === === === === === === === =========
Ideal code  2   131 253 112 4   200 251 56  error_lsb
=========== === === === === === === === === =========
nominal     2   131 253 112 4   200 251 56  0
1           3   132 254 113 5   201 252 57  1
2           1   130 253 111 3   200 251 55  1
3           2   131 253 112 4   200 251 56  0
4           2   131 253 112 4   200 251 56  0
5           2   131 253 112 4   200 251 56  0
Limit                                       1
=========== === === === === === === === === =========

No sample breaks a limit, but samples 1 and 2 reach the 1 LSB of the typical
row with no margin. Sample 1 moves every code up by one, which is an offset of
more than half an LSB (3.9 mV at the input). Sample 2 moves the five codes up
to 131 down by one and leaves 200, 251 and 253, so an offset near half an LSB
combines there with the DAC's mismatch. The inputs sit at code centres, so one
code of error needs 3.9 mV of input-referred error. The comparator's offset
sigma of 2.34 mV at the plate is about 2.7 mV at the input (k near 0.88), so
about one sample in seven moves by a code from offset alone, and two in five
is within what five samples can tell. An error of 2 LSB would need about
11.7 mV, more than four sigma.

Mismatch on the drawn comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We repeated both benches on commit 9ad1184, where the comparator is simulated
from its extraction and the DAC array has its bottom-plate wire loads, with
the same five seeds::

    signoff sim signoff/caurel.toml ripple --corner typical --samples 5 -j 3
    signoff sim signoff/caurel.toml convert --corner typical --samples 5 -j 2

Both ran side by side, ripple in 2395 s (7089 s of CPU) and convert in 2587 s
(5057 s of CPU), partly beside the wake-up run. Every ripple sample gave one code in all twelve conversions,
128 except sample 2 at 129, so every code_spread is 0. Convert gave all eight
codes exact in every sample but sample 2, which moved every code up by one
(error_lsb 1). The sample that moves is not the same as on the schematic. The
extraction renumbers the comparator's devices, so a seed need not give a
device the draw that it had on the schematic. We have not checked that this is
the whole cause.

Ends of the range
-----------------

The figures above are those of commit 9ad1184. The DAC drivers, the input switch and the top
switch have since been changed for the ends of the range (notes on DAC driver gates at the
reference level, on the input switch width with the larger drivers and on top-plate leakage at
the ends of the range). Each change was run at the locked corners, at the crossings that bear
on it and at the kit's skewed corners sf at 1.08 V and fs at 1.32 V, each at -40 C and 85 C
(``benches/design/sf_low_vdd_cold.inc`` and the three others, passives typical).

- Kickback (``make kickback``): at most 0.73 mV of plate error at the end patterns and no wrong
  decision in 24 at each of typical, slow_cold, fast_hot, fast_hot_low_vdd and the four skewed
  corners. The tables are in the description of the sampling network and DAC, section Driver
  kickback.
- Sampling (``make sampling`` and the slow_cold_trough corner file): the input track lag is
  0.381 ns at slow_cold and 0.435 ns at slow_cold_trough, within 0.5 ns.
- Plate offset (``make plate-offset``), the end-pattern plate offset less the mid-scale one
  before the last decision, budget 0.3 mV:

  ========================= ========
  Corner                    mV
  ========================= ========
  typical                   -0.08
  slow_cold                 -0.07
  fast_hot                  -0.08
  slow_hot                  -0.03
  fast_hot_low_vdd          **-0.78**
  slow_cold_fast_passives   -0.08
  fast_hot_slow_passives    -0.07
  slow_cold_trough          -0.07
  sf_low_vdd_cold           -0.15
  sf_low_vdd_hot            **-0.34**
  fs_high_vdd_cold          -0.04
  fs_high_vdd_hot           -0.04
  ========================= ========

  These were run on the circuits of commit 4f21a7c with the shunt of 1 Tohm, except
  sf_low_vdd_cold, which found no operating point with it and was run on commit 9a1ea96 with
  0.1 Tohm, as the kickback testbench is (note on the kickback operating point at sf and low
  supply).
- Convert at fast_hot_low_vdd (``signoff sim benches/design/design.toml convert --corner
  fast_hot_low_vdd``, circuits of commit 9a1ea96, 436 s of CPU): all eight codes exact, where
  code 2 had read as 3, with the comparator's common mode from 0.637 to 0.657 V, 242 ps from
  the input switches off to the first driver on, and 100 ps from the last driver off to the
  input switches on.

The decision and sampling benches at the skewed corners were run on the circuits of commit
9a1ea96 with the commands of ``make crossings`` for those four corners alone (decision through
signoff on two cores, 548 s of CPU):

========================= ======== ============ ============ ============
Corner                    delay_ns Input track  Top-plate    Phase energy
                                   lag (ns)     track lag    (pJ)
                                                (ns)
========================= ======== ============ ============ ============
sf_low_vdd_cold           1.262    0.204        0.109        1.13
sf_low_vdd_hot            1.440    0.161        0.114        1.16
fs_high_vdd_cold          0.765    0.055        0.087        1.57
fs_high_vdd_hot           0.952    0.072        0.067        1.62
Budget                    2.5      0.5          0.2
========================= ======== ============ ============ ============

The decision row at 85 C (``decision_time_slow_hot``) adds 85 C to each of these corners and
reads at most 1.440 ns.

Ripple on a code transition
---------------------------

The ripple row holds its input at the centre of code 128, 3.5 mV at the plate from either
transition, in a netlist without mismatch, where ripple on VDD is purely common mode (design
review A3). This design run places the input on a transition instead, under mismatch::

    make ripple-transitions

It runs ``signoff sim benches/design/design.toml ripple_transition --corner
fast_hot_low_vdd,slow_cold --samples 5 --at upper=128,253 -j 4``: the deck
``benches/design/ripple_transition.sp`` on five fixed-seed mismatch samples at each corner, for
the transition 127 to 128 (ideally at 0 V) and 252 to 253 (ideally at 125 LSB), with the drawn
comparator's extraction and the other blocks' schematics. Each run first finds its transition
without ripple: a bisection of five steps over the ideal transition plus and less 2 LSB, each
step one conversion after reset, leaves a bracket of 1/8 LSB, and the input goes to its
middle. The same run then repeats the ripple row's twelve conversions with 40 mVpp of 1.1 MHz
on VDD. The 20 runs took 82 min of wall time on four cores and 322 min of CPU, on the
circuits of commit 3d3f7ee with the deck of commit 0d543b4. The summary file that the table
is generated from was written from the run folders by the target's own loop after the runs,
and its lines are those that the target printed.

.. include:: results/ripple_transitions.rst

No run failed, and no run spread its codes over more than two neighbouring codes (the ripple
row's limit is a spread of 2). Near full scale at fast_hot_low_vdd, two samples of five mix
252 and 253 within the twelve conversions: there the ripple moves the decision across the
transition, so under mismatch part of the ripple reaches the comparator as a difference, by
less than a code. The other 18 runs read one code in all twelve conversions, on one side of
the transition or the other. Their input sits within 1/16 LSB (0.5 mV at the input) of where
the first conversion after reset found the transition. The later conversions' transition may
lie a little elsewhere, since VX relaxes after the first tracking phase of a bench that starts
with the bottoms at the start state (design review F2); that drift was not measured here, but
samples 1 to 3 at fast_hot_low_vdd found the same bracket at mid-scale and still came out on
different sides. A run that stays on one side therefore shows that
the ripple's difference stayed below its distance to the transition, not that it is zero.
The transitions found lie from -0.44 to +0.94 LSB from the ideal ones, mostly the comparator's
offset under mismatch, which moves both transitions of a sample alike.

Open
----

- At ff, 1.08 V, 85 C and sf, 1.08 V, 85 C the top-plate leakage still misses its 0.3 mV
  budget (0.78 and 0.34 mV). A lower VX meets it in a scratch copy and waits for its review.
- One sample of five still reaches the typical row's 1 LSB with no margin,
  as comparator offset alone would in about one sample in seven.
