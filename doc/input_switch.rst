Input switch
============

The input switch is a CMOS transmission gate with Wp = 2 Wn, and its channel length is
0.35 um. We chose the length from a sweep of the gate's conductance at slow_cold, because at
mid-rail a minimum-length gate sits below threshold on both devices there. Longer devices have
lower thresholds in this kit, so the conductance at mid-rail first rises with L and then falls
as W/L drops.

Sweep
-----

Each row gives the smallest conductance of the gate over inputs from 0.1 to 1.1 V (10 mV
steps), per um of NMOS width, and the gate charge of one off-to-on transition of both gates
with the channel at 0.6 V. The ripple column is the same gate at the corner supply less 20 mV,
the trough of the supply ripple.

.. list-table::
   :header-rows: 1

   * - L (um)
     - slow_cold G_min (uS/um)
     - at input (V)
     - slow_cold, 1.06 V (uS/um)
     - typical G_min (uS/um)
     - at input (V)
     - typical charge (fC/um)
   * - 0.13
     - 8.2
     - 0.54
     - 6.0
     - 196.1
     - 0.60
     - 4.18
   * - 0.20
     - 32.4
     - 0.56
     - 25.7
     - 218.0
     - 0.68
     - 4.93
   * - 0.25
     - 46.2
     - 0.57
     - 38.0
     - 211.4
     - 0.72
     - 5.48
   * - 0.30
     - 54.3
     - 0.58
     - 45.7
     - 198.6
     - 0.74
     - 6.03
   * - 0.35
     - 58.2
     - 0.59
     - 49.8
     - 184.8
     - 0.76
     - 6.67
   * - 0.40
     - 59.6
     - 0.60
     - 51.8
     - 171.6
     - 0.77
     - 7.25
   * - 0.50
     - 59.0
     - 0.61
     - 51.9
     - 148.9
     - 0.79
     - 8.34
   * - 0.75
     - 51.5
     - 0.63
     - 46.2
     - 110.2
     - 0.82
     - 11.32
   * - 1.0
     - 44.0
     - 0.65
     - 39.8
     - 86.9
     - 0.83
     - 14.34
   * - 2.0
     - 26.9
     - 0.67
     - 24.8
     - 47.0
     - 0.85
     - 26.07
   * - 5.0
     - 12.5
     - 0.69
     - 11.6
     - 19.8
     - 0.88
     - 62.22
   * - 10
     - 6.7
     - 0.71
     - 6.3
     - 10.0
     - 0.89
     - 123.24

The table was made by the testbench benches/design/switch_sweep.sp, run from the project root
once per corner::

    SPICE_USERINIT_DIR=build/design ngspice -b benches/design/slow_cold.inc benches/design/switch_sweep.sp
    SPICE_USERINIT_DIR=build/design ngspice -b benches/design/typical.inc benches/design/switch_sweep.sp

Choice
------

The slow_cold conductance per unit of gate charge peaks between 0.3 and 0.35 um (11 uS/fC
against 2.2 at 0.13 um). We took 0.35 um, where the conductance is within 3 % of its peak and
changes little with length, and keeps 49.8 uS/um at the ripple trough.

The width scales with the half: Wn = 0.16 um and Wp = 0.32 um per unit capacitor, never below
0.15 um. A 64-unit half therefore has Wn = 10.24 um and Wp = 20.48 um in four fingers. From the
sweep rows at 0.35 um its smallest conductance is 596 uS at slow_cold (510 uS at 1.06 V) and
1.89 mS at typical.

The budget is held to the input track lag of the sampling run, which includes the 25 fF strap
and the junctions of the switch and the drivers on each bottom plate. That run reads the
differential track error of the 64-unit halves for a 1 V peak input at 2 MHz, and the lag is
that amplitude over 2 pi f times 1 V.

.. list-table::
   :header-rows: 1

   * - Figure, 64-unit half
     - slow_cold
     - slow_cold_trough (1.06 V)
     - typical
     - budget
   * - Input track lag
     - 0.381 ns
     - 0.435 ns
     - 0.098 ns
     - 0.5 ns at slow_cold, 0.2 ns at typical
   * - Input track error
     - 4.79 mV
     - 5.46 mV
     - 1.23 mV
     -
   * - Phase energy a conversion
     - 1.05 pJ
     - 1.02 pJ
     - 1.34 pJ
     -

The phase energy is the charge that the phase generator draws from VDD times VDD, plus the
DRIVE buffer's charge from VREF times VREF, over one sampling phase. It includes the gates of
every input switch.

The first width, 0.11 um a unit, was chosen from the sweep alone, with 0.40 ns of R_on C at
slow_cold on the bare unit capacitance. The bottom-plate strap then took the lag to 0.52 ns at
slow_cold and 0.58 ns at the ripple trough (note on the input track lag with the bottom-plate
wire loads), and the larger drivers of the note on DAC driver gates at the reference level add
junction capacitance on every bottom plate as well. With those drivers the trough read 0.607 ns
at 0.11 um, 0.489 ns at 0.14 um and 0.412 ns at 0.17 um a unit. We took 0.16 um, which leaves
about 0.07 ns of margin at the trough. Each step adds gate charge on TRACK and TRACK_B and
junction capacitance on the bottom plate, which the lag figure already counts.

The figures are from::

    SPICE_USERINIT_DIR=build/design ngspice -b benches/design/slow_cold.inc benches/design/sampling.sp

with slow_cold_trough.inc and typical.inc for the other columns. The scan over the width used
a copy of the deck with the widths as parameters.
