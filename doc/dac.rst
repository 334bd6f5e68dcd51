Sampling network and DAC
========================

Each side of the DAC holds 256 cap_cmim units of 1.15 x 1.15 um (2.17 fF at cap_typ). The
units form halves of 64, 32, 16, 8, 4, 2 and 1, two halves a weight, and a dummy pair of one
unit. Every half has its own bottom-plate net and its own cell (dac_cell for a half that
starts at VREF, dac_cell_ground for one that starts at ground). The array is typed out by
spice/dac_array.tcl, which repeats the unit instances.

While SAMPLE is high every bottom plate tracks its input through a transmission gate and the
top plates are held at VX by top_switch. When SAMPLE falls, phase_generator opens the top
plates first, then the input switches, and only then enables the drivers.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size (per unit capacitor, minimum 0.15 um)
     - Reason
   * - Input switch NMOS
     - W = 0.16 um, L = 0.35 um
     - input track lag under 0.5 ns at slow_cold and at the ripple trough (see the input switch note)
   * - Input switch PMOS
     - W = 0.32 um, L = 0.35 um
     - as above
   * - Driver NMOS, two in series to ground
     - W = 0.12 um, L = 0.13 um
     - keeps the comparator kick under 1 mV at the plate at every corner (see below)
   * - Driver PMOS, two in series from VREF, n-well on VREF
     - 2.8 times the NMOS of the same half, L = 0.13 um
     - pull-up balanced against the pull-down between fast_hot and fs at 1.32 V, -40 C
   * - D inverter (dac_cell_ground only), on VREF
     - Wn = 0.05 um (at least 0.3 um), Wp = 2 Wn
     - makes the ground-start half output D and drives its driver gates

The cells take the half's size as the parameter units, which scales every width above. The
PMOS width is taken from the NMOS width after the 0.15 um minimum, so the halves of 1 and
2 units keep the ratio too. Input switch and driver devices have one finger per 16 units.
The enable devices sit next to BOTTOM, so a disabled driver adds only their junctions to it.

Every driver gate swings from ground to VREF. Each DOWN line and DRIVE pass a dac_gate_buffer
(two inverters on VREF, the last one Wn = 1.2 um and Wp = 2.4 um times the parameter strength,
1 for a DOWN line and 4 for DRIVE) at the converter level, and the inverter of dac_cell_ground
runs from VREF. The first inverter of a buffer takes a VDD-level input, which only turns its
PMOS harder off. DRIVE_B still swings to VDD, which changes nothing on the pull-up, because its
enable PMOS conducts with the gate at ground and its source near VREF. With equal gate drive and
the wells on VREF, VDD sets neither rail. The note on DAC driver gates at the reference level
gives the reason and the sizing runs.

In a 64-unit half the driver NMOS are 7.68 um and the PMOS 21.5 um. Each array puts 30.8 um of
NMOS gate on DRIVE and 86.4 um of PMOS gate on DRIVE_B, and a 64-unit DOWN line carries
29.2 um of driver gate in one array and 9.6 um of inverter gate in the other.

Top switch
----------

The switch across the top plates carries the differential current during tracking, so it is
the large one (Wn = 12 um at L = 0.13 um, Wp = 25 um at L = 0.25 um). The switches to VX
(Wn = 2 um, Wp = 4 um at L = 0.25 um) only set the common mode. At VX = 0.7 V the NMOS is below
threshold at slow_cold and the PMOS carries the current. The PMOS are longer than the minimum
against the leakage at the ends of the range (section Top-plate leakage).

The budget is a differential time constant of 0.2 ns at slow_cold. The track error that the
top switches add is 2.26 mV amplitude at slow_cold and 1.58 mV at typical, for a 1 V peak
differential input at 2 MHz, which corresponds to 0.18 ns at slow_cold (section Tracking). The
error is a linear lag because both plates sit at VX, so it shifts the phase of the samples and
adds no distortion.

Phase generator
---------------

TOP is SAMPLE gated by a delayed not DRIVE, TRACK follows TOP through three inverters, and
DRIVE is the NOR of SAMPLE and a delayed TRACK. Each phase therefore waits for the previous
one's output. Every complementary pair leaves one stage whose true output passes two inverters
and whose complement passes a transmission gate and one inverter, so both switch together. The
final inverters are sized for the gates of both arrays (TRACK_B has Wn = 4 um, Wp = 8 um).

The DRIVE that reaches the arrays passes a dac_gate_buffer on VREF, so it lags the phase
generator's own DRIVE, on which TOP and TRACK wait. The order between the buffered DRIVE and
TRACK therefore rests on the delay chain, not on construction. The lag only shortens the gap
from DRIVE falling to TOP rising, which is harmless, and in the runs below the input switches
still turn on at least 0.7 ns after the drivers turn off.

.. list-table::
   :header-rows: 1

   * - Gap (50 % crossings)
     - slow_cold (ps)
     - slow_cold_trough (ps)
     - typical (ps)
   * - DRIVE falls to TOP rises
     - 315
     - 344
     - 194
   * - DRIVE falls to DRIVE_B rises
     - 221
     - 245
     - 133
   * - DRIVE falls to TRACK rises
     - 1047
     - 1112
     - 712
   * - DRIVE_B rises to TRACK rises
     - 826
     - 867
     - 579
   * - TOP falls to TRACK falls
     - 936
     - 984
     - 683
   * - TRACK falls to DRIVE rises
     - 689
     - 727
     - 452
   * - DRIVE_B falls less DRIVE rises
     - 151
     - 155
     - 104
   * - TRACK_B rises less TRACK falls
     - -84
     - -87
     - -60

DRIVE crosses at VREF/2 and the other phases at VDD/2. DRIVE_B carries 173 um of PMOS gate
from the two arrays, and its final inverter was left as it was, because the pull-ups still turn
off 0.58 ns or more before the input switches turn on.

Reference
---------

vx_reference divides VREF by ten 100 kOhm rppd units (w = 0.5 um, l = 192 um), three above VX
and seven below, so VX = 0.70 VREF at 1 uA (1 uW from VREF). VX has a 2 pF cap_cmim
(36 x 36 um), and VREF has three cap_cmim of 74 x 74 um (5476 um2 each, MIM.g), 24.6 pF at
cap_typ and 22.2 pF at cap_bcs.

The divider cannot recover within a conversion (its time constant with 2 pF is 0.4 us), but it
need not. The charge that the top plates take from VX when tracking starts flows back as the
bottom plates settle, so VX at the sampling instant differs from its value before tracking by
at most 0.5 mV (0.2 mV at slow_cold and 0.5 mV at typical with the present cells). The kick when
tracking starts is 15 mV at slow_cold and 20 mV at typical, and is gone 40 ns later. Any error in VX is common mode.

Wake-up
~~~~~~~

At power-up VX starts from ground and charges through the divider, whose source resistance
is 210 kOhm. The top plates join VX in every sampling phase, so while the converter runs the
common mode settles with a time constant of about 0.7 us at typical and 0.8 us at slow_cold.
In power-down SAMPLE is high and the plates stay on VX, so the first conversion after PD is
already settled.

We count the wake-up time from the end of the supply ramp to the first sampling instant from
which VX, and the comparator's input common mode before the first decision of the conversion,
stay within 5 mV of their final values at every later instant.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
   * - Wake-up time after power-up
     - 3.48 us
     - 3.98 us
   * - Conversions after reset before the first settled one
     - 13
     - 15
   * - VX and common mode at the first conversion, against final
     - -318 and -324 mV
     - -340 and -344 mV
   * - Final VX and common mode
     - 0.7001 and 0.6216 V
     - 0.6999 and 0.6183 V
   * - First sampling instant after PD falls
     - 0.116 us
     - 0.116 us
   * - VX and common mode at that instant, against final
     - +0.71 and +0.66 mV
     - +0.47 and +0.43 mV

For the datasheet the wake-up time is 4.0 us after the supplies settle, and no conversion
needs to be discarded after PD. Every code was 128 at typical. At slow_cold the first
conversion after reset gave 127, with the common mode at 0.27 V, and all later ones 128.

benches/design/wakeup.sp holds the converter with the convert bench's sources and loads.
VDD, VREF and the input ramp from zero in 100 ns, the top plates start at ground, and RST_N
is released at 210 ns. The input is the centre of code 128. PD is asserted from 7.21 to 8.21 us,
which cuts the 28th conversion short, and ten conversions follow it. The final value of each part is
the mean of its last four instants, which must agree within 1 mV. The run goes through signoff,
with the bench added in benches/design/design.toml::

    make wakeup

The figures are from commit 9ad1184, where the comparator is simulated from its extracted
layout. The two runs took 3726 s on two cores (7410 s of CPU). fast_hot and a power-up with
RST_N held low until VX has settled were not run.

Array
-----

The capacitance at one top plate in conversion, with the top switch open and the bottom plates
driven, is 578 fF at typical. The array is 555 fF of it (256 units), and the top switch adds
23 fF, so k = 0.960 before the comparator input and the wire loads. With the 20 fF that the
testbench places on each top plate for them, k = 0.928.

Driver kickback
---------------

When the comparator fires it draws common-mode charge from the floating top plates, and
that charge comes through the array from the bottom plates. Near either end of the range one
array's bottoms sit on the pull-ups and the other's on the pull-downs, so any difference
between the two turns the kick into a plate difference before the decision. Both rails are
therefore driven with equal gate drive from VREF, balanced at the two skews and sized for a
short time constant. The history is in the notes on the DAC drivers against the comparator kick
and at a fast process and low supply, and the present sizing in the note on DAC driver gates at
the reference level.

benches/design/kickback.sp holds both arrays, top_switch, phase_generator, vx_reference, the
comparator and clock_buffer, with the converter's wire loads. SAMPLE, CMP_EN and every DOWN
line come from kit sg13g2_buf_4 cells, and the DOWN lines and DRIVE then pass a dac_gate_buffer
each, as in the converter. After sampling, a static DOWN pattern is set and the comparator is
clocked four times. Each input is placed from the plate ratio and then corrected once from a
run without the comparator, so the residue before the edge is within 0.01 mV of the target.
The patterns are those of code 0 (every DOWN_P), code 255 (every DOWN_N) and mid-scale
(DOWN_N6 and DOWN_P5 to DOWN_P0), each with +1.5 and -1.5 mV. The error is the largest move of
TOPN - TOPP against the residue within 0.5 ns of the edge (``against_mv``), and the budget is
1 mV with no wrong decision.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio k
     - End-pattern error (mV)
     - Mid-pattern error (mV)
     - Wrong of 24
     - Fall tau (ns)
     - Rise tau (ns)
   * - typical
     - 0.878
     - 0.48
     - 0.19
     - 0
     - 0.108
     - 0.085
   * - slow_cold
     - 0.887
     - 0.43
     - 0.20
     - 0
     - 0.133
     - 0.109
   * - fast_hot
     - 0.868
     - 0.65
     - 0.20
     - 0
     - 0.091
     - 0.065
   * - fast_hot_low_vdd (ff, 1.08 V, 85 C)
     - 0.866
     - 0.45
     - 0.20
     - 0
     - 0.092
     - 0.065
   * - sf_low_vdd_cold (sf, 1.08 V, -40 C)
     - 0.878
     - 0.30
     - 0.21
     - 0
     - 0.112
     - 0.074
   * - sf_low_vdd_hot (sf, 1.08 V, 85 C)
     - 0.878
     - 0.36
     - 0.17
     - 0
     - 0.115
     - 0.077
   * - fs_high_vdd_cold (fs, 1.32 V, -40 C)
     - 0.879
     - 0.71
     - 0.24
     - 0
     - 0.104
     - 0.093
   * - fs_high_vdd_hot (fs, 1.32 V, 85 C)
     - 0.879
     - 0.73
     - 0.20
     - 0
     - 0.110
     - 0.095
   * - Budget
     -
     - 1
     - 1
     - 0
     - 1.2
     - 1.2

The time constants are those of the 64-unit halves, the 10 to 90 % times over 2.2 with the
gate buffer and the D inverter included. The fall and rise time constants no longer move apart
with VDD (0.092 and 0.065 ns at ff at 1.08 V against 0.091 and 0.065 ns at 1.32 V). Before the
change the drivers gave 1.86 mV and 4 wrong decisions of 24 at fast_hot_low_vdd, and up to
2.6 mV and 6 wrong of 16 at fs, 1.32 V, -40 C. The VREF charge over the pattern step and three
decisions is 890 to 941 fC (542 to 586 fC before), because the gate buffers now draw from VREF.
With the present top switch the first placement of the residue misses by at most 0.8 mV at the
end patterns of fast_hot_low_vdd, and by at most 0.35 mV elsewhere.

Each corner is run from the project root with its corner file::

    SPICE_USERINIT_DIR=build/design ngspice -b benches/design/CORNER.inc benches/design/kickback.sp

It exits non-zero on a wrong decision or a failed measure. The table is from the committed
deck and cells, with the top switch of the section on top-plate leakage. A corner takes 7.4 to
8.3 minutes of CPU. The sizing runs in the note on DAC driver gates at the reference level used
the top switch before that change and gave end-pattern errors within 0.11 mV of these.

Results
-------

The following figures come from benches/design/sampling.sp, which holds both arrays, top_switch,
phase_generator and vx_reference, with SAMPLE through a kit sg13g2_buf_4 and the DOWN lines and
DRIVE through dac_gate_buffer cells. The 64-unit halves are taken to one rail by a DOWN line,
then track inputs of 0.5, 0.6 and 0.7 V. When TRACK crosses mid-supply the plates from ground
stand at 0.13 to 0.16 V and those from VREF at 0.84 to 0.90 V at slow_cold, because the top
plates reconnect first.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - slow_cold_trough
     - typical
   * - Track error of every 64-unit half 2 ns after TRACK rises (LSB)
     - 0.43
     - 0.63
     - 0.08
   * - Track error 40 ns after TRACK rises, from either rail, 0.5 to 0.7 V (LSB, budget 0.5)
     - 0
     - 0
     - 1.3e-5
   * - Differential input track error, 1 V peak at 2 MHz (mV)
     - 4.79
     - 5.46
     - 1.23
   * - Input track lag (ns, budget 0.5 at slow_cold, 0.2 at typical)
     - 0.381
     - 0.435
     - 0.098
   * - Top-plate track error, same input (mV)
     - 2.25
     - 2.21
     - 1.58
   * - Top-plate track lag (ns, budget 0.2 at slow_cold)
     - 0.179
     - 0.176
     - 0.126
   * - VX before tracking and at the sampling instant (V)
     - 0.7010 and 0.7008
     - 0.7010 and 0.7008
     - 0.7013 and 0.7008
   * - Phase energy a conversion (pJ)
     - 1.05
     - 1.02
     - 1.34

The phase energy is the phase generator's charge from VDD times VDD plus the DRIVE buffer's
charge from VREF times VREF, over one rise and one fall of SAMPLE, and includes the gates of
every input switch. At typical it is 5.4 uW at 4 MS/s (0.89 pJ before the drivers and switches
were widened). From the switch sweep's 6.67 fC per um of Wn, the wider input switches (81.9 um
of Wn in both arrays, 56.6 um before) add about 0.2 pJ. The rest is mostly the larger enable
gates on DRIVE and DRIVE_B, which was not separated.

The testbench is run from the project root, after the netlists and the array are made::

    SPICE_USERINIT_DIR=build/design ngspice -b benches/design/slow_cold.inc benches/design/sampling.sp

with slow_cold_trough.inc and typical.inc for the other columns. fast_hot was not run with the
present cells.

Not yet covered
---------------

- The harmonic part of the track error is taken from the model's track block run (third
  harmonic -56.9 dBc at slow_cold, see the note on the real-number model), whose lag law
  leaves 0.71 mV rms of the slow_cold error unexplained.
- The DAC settling time constant has been simulated only for the 64-unit halves in the
  kickback testbench, not in a conversion.
- The balance of pull-up and pull-down depends on the bottom-plate junctions, so it must be
  checked again on the extracted array.
- The part of the kick error at fs, 1.32 V, -40 C that does not scale with the driver width
  (about 0.78 mV) is not explained (note on DAC driver gates at the reference level).

Top-plate leakage
-----------------

The PMOS of the top switch have their gates and wells at VDD. At code 0 and code 255 one top
plate starts the conversion near 1.06 V and stays there until the first DAC step at rise 3,
so at a fast process, low supply and 85 C these PMOS are barely off. Their subthreshold
current moves charge off the high plate, and the across switch delivers it to the low plate.
The across PMOS and the VX PMOS therefore have L = 0.25 um, which per unit of slow_cold
conductance leaks about a quarter as much as L = 0.13 um (note on top-plate leakage at the
ends of the range). The across PMOS is 25 um wide, so the switch still meets its tracking
budget. Both devices of the across switch have an odd number of fingers (nine for the PMOS,
five for the 12 um NMOS), which gives TOPP and TOPN equal junctions.

The budget is 0.3 mV for the plate offset of the end patterns less that of mid-scale, read
just before the last decision, at every corner and crossing, with the comparator's common
mode within 0.5 to 0.7 V.

Testbench
~~~~~~~~~

benches/design/plate_offset.sp holds both arrays, the top switch, the VX reference and the
comparator with its clock buffer, which is never clocked (CMP_EN low). The DOWN lines step
one weight a cycle, 1 ns after rise 3 to rise 9, as the control sets them for code 0 (DOWN_P6
down to DOWN_P0), code 255 (DOWN_N6 down to DOWN_N0) and code 128 (DOWN_N6, then DOWN_P5 down
to DOWN_P0). The input is placed where the residue before fall 9 is ideally zero, so the
plate difference TOPN - TOPP read 0.1 ns before fall 9 is the offset itself and no gain needs
to be known. Two inputs 10 % of the range beyond each end (plus and minus 1.2 V) are each
compared with a mid-scale pattern of the same ideal residue. The testbench prints one line
per pattern, with the common mode before the first and the last decision and the highest
plate before the first, and then the differences. It fails if the common mode leaves 0.5 to
0.7 V. A corner takes about 2.5 minutes of CPU.

Each corner was run from the project root with::

    SPICE_USERINIT_DIR=build/design ngspice -b benches/design/CORNER.inc benches/design/plate_offset.sp

The leaf netlists were those of commit ed2f7c9 with only the top switch changed. The column
before is the previous top switch (every PMOS at L = 0.13 um, across PMOS 24 um with eight
fingers, across NMOS with four). The other columns are with the switch above. The figure is
end_less_mid_mv, the end pattern further from mid-scale with its sign.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (mV)
     - After (mV)
     - Common mode after (V)
     - High plate after (V)
   * - typical
     - -0.05
     - -0.11
     - 0.631 to 0.633
     - 1.068
   * - slow_cold
     - -0.04
     - -0.09
     - 0.626 to 0.627
     - 1.067
   * - fast_hot
     - -0.03
     - -0.09
     - 0.637 to 0.640
     - 1.070
   * - slow_hot
     - -0.02
     - -0.06
     - 0.628 to 0.629
     - 1.068
   * - fast_hot_low_vdd
     - 2.73
     - -0.75
     - 0.639 to 0.641
     - 1.070
   * - slow_cold_fast_passives
     - -0.05
     - -0.10
     - 0.630 to 0.632
     - 1.062
   * - fast_hot_slow_passives
     - -0.03
     - -0.07
     - 0.632 to 0.634
     - 1.074
   * - slow_cold_trough
     - -0.04
     - -0.09
     - 0.626 to 0.627
     - 1.067
   * - sf_low_vdd_cold
     - -0.06
     - -0.13
     - 0.632 to 0.634
     - 1.069
   * - sf_low_vdd_hot
     - -1.05
     - -0.32
     - 0.634 to 0.636
     - 1.071
   * - fs_high_vdd_cold
     - -0.03
     - -0.05
     - 0.628 to 0.630
     - 1.065
   * - fs_high_vdd_hot
     - -0.03
     - -0.05
     - 0.630 to 0.632
     - 1.068

The leakage appears only at 85 C with VDD at 1.08 V, where the gate of the PMOS sits closest
to the high plate. The switch misses the budget at ff, 1.08 V, 85 C (0.75 mV) and at sf,
1.08 V, 85 C (0.32 mV). Where nothing leaks, the figure grew by up to 0.07 mV. We put
this down to the slower turn-off of the PMOS, since TOP_B now carries twice its former gate
area and an attempt with six times the gate area gave 0.33 mV at slow_cold. It was not
separated further.

Mid-scale itself read 0.19 to 0.25 mV at every corner with the previous switch, whose across
devices had an even number of fingers and so unequal drain and source junctions. With odd
finger counts it reads 0.01 to 0.03 mV.

Over-range inputs (over_zero_less_mid_mv and over_full_less_mid_mv) lift the high plate to
about 1.15 V, above VDD at 1.08 V. At ff, 1.08 V, 85 C they read 27.8 and -27.2 mV before and
11.3 and -11.3 mV after. At sf, 1.08 V, 85 C they read 12.8 and -12.5 mV before and
5.6 and -5.7 mV after, and within 0.6 mV at the other corners. The residue there is
about 180 mV, so the code stays at 0 or 255.

Tracking
~~~~~~~~

The tracking figures come from a copy of benches/design/sampling.sp (not committed) that keeps
its network and its top-plate track-error run (SAMPLE held high, 1 V peak differential at
2 MHz, last period read) and adds one run with zero differential input and the start state
at mid-scale. That run reads TOPP - TOPN 15 ns after TOP falls (the sampling-instant
balance). The time constant is the track error over 2 pi f times the 1 V peak.

.. list-table::
   :header-rows: 1

   * - Corner
     - Track error before (mV)
     - After (mV)
     - Time constant before (ns)
     - After (ns)
     - Balance before (mV)
     - After (mV)
   * - slow_cold
     - 2.02
     - 2.26
     - 0.161
     - 0.180
     - -0.24
     - 0.00
   * - typical
     - 1.00
     - 1.58
     - 0.080
     - 0.126
     - -0.23
     - 0.00
   * - fast_hot
     - 0.40
     - 0.58
     - 0.032
     - 0.047
     - -0.23
     - 0.00

The budget of 0.2 ns at slow_cold holds. The error is a linear lag, so the larger figures at
typical and fast_hot only shift the phase of the samples.

The across switch
~~~~~~~~~~~~~~~~~

The switch across the plates is not needed by any locked row. We ran the sampling copy at
slow_cold and the plate offset testbench at ff, 1.08 V, 85 C with scratch copies of the top
switch. The plate offset column is end_less_mid_mv, and the mid-scale column is the offset of
the mid-scale pattern alone.

.. list-table::
   :header-rows: 1

   * - Top switch
     - Track error (mV)
     - Time constant (ns)
     - Balance (mV)
     - Plate offset (mV)
     - Mid-scale (mV)
   * - Previous, with the across switch (L = 0.13 um)
     - 2.02
     - 0.161
     - -0.24
     - 2.73
     - 0.25
   * - Previous without it, VX switches as they were
     - 26.4
     - 2.10
     - 0.00
     - -0.15
     - 0.01
   * - Previous without it, VX switches Wp = 52 um, Wn = 26 um
     - 2.02
     - 0.161
     - 0.00
     - -1.66
     - 0.04
   * - Present, with the across switch
     - 2.26
     - 0.180
     - 0.00
     - -0.75
     - 0.03
   * - Present without it, VX switches Wp = 54 um (L = 0.25 um), Wn = 26 um
     - 2.28
     - 0.181
     - 0.00
     - -0.62
     - 0.04

Without the across switch the two VX switches in series carry the differential current, so
each needs twice its conductance. For the same time constant that is 3.3 times the gate area
on TOP and on TOP_B (27 against 8.3 um2 of PMOS gate) and about twice the diffusion on each
plate, while the leakage falls only from 0.75 to 0.62 mV. With the previous switch its only
other cost was the 0.24 mV of balance from its unequal junctions, which odd finger counts
remove. Without mismatch there is nothing else for it to balance, and no run here shows a
benefit. We keep the across switch, because its removal costs three times the gate load for
a leakage gain of 0.1 mV.

We then ran the convert bench with five fixed-seed mismatch samples at typical, once on the
present top switch and once on a copy without the across switch and with the widened VX
switches of the last row (the patch of that copy is not kept):

    signoff sim signoff/caurel.toml convert --corner typical --samples 5 -j 3

.. list-table::
   :header-rows: 1

   * - Run
     - With the across switch
     - Without it
   * - nominal and samples 1 to 4
     - 2 131 253 112 4 200 251 56 (all exact)
     - the same
   * - sample 5
     - 1 130 252 111 3 199 250 55 (every code one low)
     - 2 131 253 112 4 200 251 56 (all exact)

Both runs took about 48 CPU-minutes on the circuits of commit 9a1ea96. A sample draws its
mismatch device by device in netlist order, and the top switch comes before the comparator,
so removing two devices changes the draws of the comparator's input pair as well. A single
sample that differs therefore cannot be laid to the across switch, and the DC inputs of this
bench cannot show a tracking figure at all. Under mismatch the runs show no worth of the
switch and no harm, and the tracking figures above decide: we keep it.

A lower VX
~~~~~~~~~~

The budget is met at ff, 1.08 V, 85 C only with VX lowered as well. We ran a scratch copy of
vx_reference (not committed) with twenty 50 kOhm rppd units, seven above VX and thirteen
below, which gives VX = 0.65 VREF, together with the switch above.

.. list-table::
   :header-rows: 1

   * - Corner
     - end_less_mid_mv
     - Common mode (V)
     - High plate (V)
   * - fast_hot_low_vdd
     - -0.16
     - 0.585 to 0.589
     - 1.017
   * - sf_low_vdd_hot
     - -0.05
     - 0.582 to 0.584
     - 1.018
   * - slow_cold_trough
     - -0.05
     - 0.573 to 0.575
     - 1.014

The comparator's common mode is read 0.1 ns before the first and the last decision. The
previous top switch with this VX reads -0.79 mV at ff, 1.08 V, 85 C, so neither change is
enough alone. The over-range inputs read 2.97 and -2.98 mV there.

The decision time at slow_cold was read from a copy of benches/decision.sp on the
comparator's schematic, run directly with the slow_cold corner file. With the common mode at
0.57 V and VX at 0.65 V the worse polarity took 1.337 ns, against 1.314 ns for the same copy
at 0.61 V and 0.70 V. The sign-off figure of 1.53 ns at slow_cold is from the extraction and
was not rerun. A lower VX moves the common mode that the decision, offset and model benches
assume, so it is an architecture change and is not part of this design.
