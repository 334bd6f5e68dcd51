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
     - W = 0.11 um, L = 0.35 um
     - R_on C 0.40 ns at slow_cold (see the input switch note)
   * - Input switch PMOS
     - W = 0.22 um, L = 0.35 um
     - as above
   * - Driver NMOS, two in series to ground
     - W = 0.04 um, L = 0.13 um
     - keeps the comparator kick under 1 mV at the plate (see below)
   * - Driver PMOS, two in series from VREF
     - 3.5 times the NMOS of the same half, L = 0.13 um
     - pull-up matched to pull-down across the corners
   * - D inverter (dac_cell_ground only)
     - Wn = 0.02 um (at least 0.3 um), Wp = 2 Wn
     - makes the ground-start half output D and drives its driver gates

The cells take the half's size as the parameter units, which scales every width above. The
PMOS width is taken from the NMOS width after the 0.15 um minimum, so the halves of 1 and
2 units keep the ratio too. Input switch and driver devices have one finger per 16 units.
The enable devices sit next to BOTTOM, so a disabled driver adds only their junctions to it.

In a 64-unit half the driver NMOS are 2.56 um and the PMOS 8.96 um. Each array puts
10.8 um of NMOS gate on DRIVE and 37.9 um of PMOS gate on DRIVE_B, and a DOWN line carries
11.5 um of driver gate in one array and 3.8 um of inverter gate in the other (3.3 um in
all before the kickback fix).

Top switch
----------

The switch across the top plates carries the differential current during tracking, so it is
the large one (Wn = 12 um, Wp = 24 um, L = 0.13 um). The switches to VX (Wn = 2 um,
Wp = 4 um) only set the common mode. At VX = 0.7 V the NMOS is below threshold at slow_cold
and the PMOS carries the current, so minimum length is best there.

The budget is a differential time constant of 0.2 ns at slow_cold. The track error that the
top switches add is 2.0 mV amplitude at slow_cold and 1.0 mV at typical, for a 1 V peak
differential input at 2 MHz, which corresponds to 0.16 ns. The error is a linear lag because
both plates sit at VX, so it shifts the phase of the samples and adds no distortion.

Phase generator
---------------

TOP is SAMPLE gated by a delayed not DRIVE, TRACK follows TOP through three inverters, and
DRIVE is the NOR of SAMPLE and a delayed TRACK. Each phase therefore waits for the previous
one's output, and the order holds at every corner by construction. Every complementary pair
leaves one stage whose true output passes two inverters and whose complement passes a
transmission gate and one inverter, so both switch together. The final inverters are sized
for the gates of both arrays (TRACK_B has Wn = 4 um, Wp = 8 um).

.. list-table::
   :header-rows: 1

   * - Gap (50 % crossings)
     - slow_cold (ps)
     - typical (ps)
     - fast_hot (ps)
   * - DRIVE falls to TOP rises
     - 599
     - 403
     - 312
   * - DRIVE falls to DRIVE_B rises
     - 98
     - 65
     - 45
   * - DRIVE falls to TRACK rises
     - 1291
     - 885
     - 697
   * - TOP falls to TRACK falls
     - 888
     - 641
     - 519
   * - TRACK falls to DRIVE rises
     - 549
     - 367
     - 271
   * - DRIVE_B falls less DRIVE rises
     - 143
     - 79
     - 50
   * - TRACK_B rises less TRACK falls
     - -106
     - -68
     - -64

The gaps are from benches/design/sampling.sp with the drivers of the kickback fix. DRIVE_B
carries 76 um of PMOS gate and lags DRIVE by up to 143 ps, but it still turns the pull-ups
off at least 0.5 ns before TOP rises, so the final inverters of the phase generator were
left as they were.

Reference
---------

vx_reference divides VREF by ten 100 kOhm rppd units (w = 0.5 um, l = 192 um), three above VX
and seven below, so VX = 0.70 VREF at 1 uA (1 uW from VREF). VX has a 2 pF cap_cmim
(36 x 36 um), and VREF has three cap_cmim of 74 x 74 um (5476 um2 each, MIM.g), 24.6 pF at
cap_typ and 22.2 pF at cap_bcs.

The divider cannot recover within a conversion (its time constant with 2 pF is 0.4 us), but it
need not. The charge that the top plates take from VX when tracking starts flows back as the
bottom plates settle, so VX at the sampling instant differs from its value before tracking by
at most 0.3 mV (slow_cold, typical and fast_hot). The kick when tracking starts is 14 mV at slow_cold and 23 mV at typical,
and is gone 40 ns later. Any error in VX is common mode.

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
between the two turns the kick into a plate difference before the decision. The drivers are
therefore sized for equal pull-up and pull-down and for a short time constant. The cause and
the sizing runs are in the note on the DAC drivers against the comparator kick.

benches/design/kickback.sp holds both arrays, top_switch, phase_generator, vx_reference, the
comparator and clock_buffer, with the converter's wire loads. SAMPLE, CMP_EN and every DOWN
line come from kit sg13g2_buf_4 cells. After sampling, a static DOWN pattern is set and the
comparator is clocked four times. Each input is placed from the plate ratio and then
corrected once from a run without the comparator, so the residue before the edge is within
0.01 mV of the target. The patterns are those of code 0 (every DOWN_P), code 255 (every
DOWN_N) and mid-scale (DOWN_N6 and DOWN_P5 to DOWN_P0), each with +1.5 and -1.5 mV. The
error is the largest move of TOPN - TOPP against the residue within 0.5 ns of the edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - typical
     - fast_hot
   * - Plate ratio k, from a 127 LSB step
     - 0.887
     - 0.879
     - 0.869
   * - Worst error, code 0 and 255 patterns (mV)
     - 0.37
     - 0.86
     - 0.66
   * - Worst error, mid-scale pattern (mV)
     - 0.22
     - 0.22
     - 0.22
   * - Wrong decisions of 24
     - 0
     - 0
     - 0
   * - 64-unit half, fall time constant (ns)
     - 0.17
     - 0.11
     - 0.08
   * - 64-unit half, rise time constant (ns)
     - 0.15
     - 0.12
     - 0.09

The time constants are the 10 to 90 % times over 2.2, with the buffer and the D inverter
included, against 1.2 ns allowed. The old drivers gave 10.2 and 10.7 mV of error and 8 wrong
decisions of 24 at typical, with time constants of 0.29 and 0.59 ns.

The run is made from the project root::

    SPICE_USERINIT_DIR=benches/design ngspice -b benches/design/typical.inc benches/design/kickback.sp

It exits non-zero on a wrong decision or a failed measure.

Results
-------

The figures of this section predate the estimated wire loads on the bottom plates (25 fF on a
64-unit half). The note on corner crossings gives the sampling and kickback figures with those
loads at the locked corners and at the crossings.

The following figures come from benches/design/sampling.sp, which holds both arrays, top_switch,
phase_generator and vx_reference, with SAMPLE through a kit sg13g2_buf_4. The 64-unit halves
are taken to one rail by a DOWN line, then track inputs of 0.5, 0.6 and 0.7 V. When TRACK
crosses mid-supply the plates from ground stand at 0.10 to 0.13 V and those from VREF at 0.77
to 0.83 V, because the top plates reconnect first.

.. list-table::
   :header-rows: 1

   * - Figure, slow_cold
     - Value
   * - Track error of every 64-unit half 2 ns after TRACK rises
     - within 0.56 LSB
   * - Track error 40 ns after TRACK rises, from either rail, 0.5 to 0.7 V
     - 0 to the simulator's resolution (budget 0.5 LSB), 8e-5 LSB at fast_hot
   * - Differential input track error of the 64-unit halves, 1 V peak at 2 MHz
     - 5.7 mV amplitude (1.4 mV at typical)
   * - Top-plate track error, same input
     - 2.0 mV amplitude (1.0 mV at typical)
   * - VX before tracking and at the sampling instant
     - 0.7005 V and 0.7007 V

The phase generator and all the gates that it drives take 0.89 pJ a conversion at typical
(0.68 pJ at slow_cold, 1.19 pJ at fast_hot), which is 3.6 uW at 4 MS/s. The kickback fix
added 0.10 pJ of it, for the larger enable gates. The input switches
alone account for about 0.45 pJ of it (6.67 fC per um of Wn from the sweep, 56.6 um of Wn in
both arrays).

The testbench is run from the project root, after the netlists and the array are made::

    SPICE_USERINIT_DIR=benches/design ngspice -b benches/design/slow_cold.inc benches/design/sampling.sp

with typical.inc and fast_hot.inc for the other corners.

Not yet covered
---------------

- The harmonic part of the track error is taken from the model's track block run (third
  harmonic -56.9 dBc at slow_cold, see the note on the real-number model), whose lag law
  leaves 0.71 mV rms of the slow_cold error unexplained.
- The DAC settling time constant has been simulated only for the 64-unit halves in the
  kickback testbench, not in a conversion.
- The balance of pull-up and pull-down depends on the bottom-plate junctions, so it must be
  checked again on the extracted array.
- The DAC drivers are unbalanced at ff, 1.08 V, 85 C (see the note on corner crossings).
