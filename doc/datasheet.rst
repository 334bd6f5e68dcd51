Caurel datasheet
================

Caurel is an 8-bit, 4 MS/s fully differential SAR ADC hard macro on IHP SG13G2 (sg13_lv
devices) for the readout channel of a sensor chip. It converts a 2.0 Vppd input around a 0.6 V
common mode against a 1.0 V reference, in ten cycles of a 40 MHz clock, from the 1.2 V supply
that it shares with the chip's logic. Supply noise reaches the comparator and the sampling
switches only as common mode, and VREF feeds nothing but the DAC drivers with their gate
buffers and the VX divider.

The comparator is a StrongARM latch with no preamplifier and a NAND S-R latch. The sampling
is bottom-plate, on a binary-weighted differential cap_cmim DAC of 256 units a side with
tri-state inverter drivers supplied from VREF. The conversion control is synthesised
SystemVerilog.

Pins
----

=========== ====== ===========================================================================
Pin         Dir    Description
=========== ====== ===========================================================================
VDD, VSS    supply 1.2 V (1.08 to 1.32 V), shared with the chip's logic
VREF        supply 1.0 V reference, drawn only by the DAC drivers, their gate buffers and the VX divider
VINP, VINN  in     differential input, 2.0 Vppd full scale, 0.6 V common mode
CLK         in     40 MHz, 50 % duty, ten cycles a conversion
RST_N       in     reset of the control, active low, asserted asynchronously and released
                   through a two-flop synchroniser
PD          in     power-down: the comparator clock stops, the S-R latch is reset, the inputs
                   are tracked, and the conversion restarts at cycle 0 on release
DOUT[7:0]   out    offset binary code, updated at the rising edge of cycle 0
VALID       out    high for cycle 0 after each complete conversion, never for one cut by
                   RST_N or PD
=========== ====== ===========================================================================

Operating conditions
--------------------

=============================== ===================================================
Condition                       Range
=============================== ===================================================
Supply VDD                      1.08 to 1.32 V (1.2 V typical)
Reference VREF                  1.0 V
Temperature                     -40 to 85 C
Input common mode               0.6 V
Clock                           40 MHz, 200 ps edges
Corners of the results          typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V,
                                -40 C, passives wcs), fast_hot (ff, 1.32 V, 85 C,
                                passives bcs)
=============================== ===================================================

Results
-------

Every figure is tagged by its source: model (the real-number model with parameters from block
runs on the transistors at the same corner), schematic (transistor netlists with estimated wire
loads, the comparator extracted) or extracted (the drawn comparator's capacitance-only
extraction). The limits are the specification's. The runs are:

- sign-off: ``bash .ci/run`` in a clean clone of commit e5ce994 with the shared folder beside
  it, which gave every figure of the table below,
- plots: the model run ``signoff sim signoff/caurel.toml model --corner typical`` on the files
  of commit 5732724, before the DAC drivers and the input switch were changed. Its SNDR at
  typical was 49.66 dB against 49.68 dB now, and the plots were not made again.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 12 12 12

   * - Figure
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source, run
   * - SNDR, 2.0 Vppd at 1.988 MHz, 1024 codes
     - at least 46 dB (stretch 48)
     - 49.68 dB
     - 49.11 dB
     - 49.67 dB
     - model, sign-off
   * - SFDR
     -
     - 65.3 dB
     - 58.8 dB
     - 68.1 dB
     - model, sign-off
   * - ENOB
     -
     - 7.96
     - 7.87
     - 7.96
     - model, sign-off
   * - SNDR at a 7.5 mV comparator offset
     -
     - 47.61 dB
     - 47.23 dB
     - 47.60 dB
     - model, sign-off
   * - Largest code error of eight DC inputs
     - 1 LSB at typical, 2 LSB at every corner
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - schematic, sign-off
   * - Model against transistors, eight DC inputs
     - at most 1 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - model and schematic, sign-off
   * - Code spread, 40 mVpp of 1.1 MHz on VDD, twelve conversions
     - at most 2 codes
     - 0
     - 0
     - 0
     - schematic, sign-off
   * - Comparator offset, untrimmed, one sigma of 30 samples
     - at most 6 mV (stretch 3)
     - 2.09 mV
     -
     -
     - extracted, sign-off
   * - Decision time at 1 mV, loaded by a flip-flop input
     - at most 2.5 ns
     - 1.03 ns
     - 1.53 ns (1.71 ns at 85 C)
     - 0.85 ns
     - extracted, sign-off
   * - Drawn comparator alone: DRC, LVS, decision time at 1 mV
     - no error, match, at most 2.5 ns
     - 1.04 ns
     - 1.54 ns
     - 0.85 ns
     - extracted, sign-off (comparator configuration)
   * - Comparator noise, input-referred (estimate)
     -
     - 0.25 mV rms
     - 0.20 mV rms
     - 0.29 mV rms
     - extracted, sign-off (model's block run)
   * - Analog and reference power, 4 MS/s
     - at most 0.4 mW with the logic
     - 22.2 uW
     -
     -
     - schematic, sign-off
   * - Control power, routed, 40 MHz
     - at most 0.4 mW
     - 120.6 uW
     -
     -
     - routed block, sign-off
   * - Control setup and hold slack, slow and fast Liberty, 5 % derate
     - at least 0
     - 0.329 and 0.125 ns
     -
     -
     - routed block, sign-off
   * - Control detailed-route and antenna violations
     - none
     - 0
     -
     -
     - routed block, sign-off
   * - Control's self-checking bench, reset test
     - no failure, no unknown output
     - 0 of 571 checks, 0 outputs
     -
     -
     - logic, sign-off

Area
----

The drawn comparator is 13.95 x 21.85 um (307 um2 by signoff's ``comparator.area_um2``). The
rest of the macro is not drawn. The floorplan sketch, from device areas, gives 192 x 170 um
(32,600 um2), of which the VREF decoupling takes 16,400 um2. The routed control has 2785 um2 of
cells, more than the 2259 um2 that the floorplan assumed (see the note on the macro floorplan).

Power
-----

At typical and 4 MS/s:

======================================= =========== =====================================
Part                                    Power (uW)  Source
======================================= =========== =====================================
Analog blocks from VDD                  14.8        schematic, convert bench, sign-off
Reference current from VREF             7.4         schematic, convert bench, sign-off
Conversion control                      120.6       routed block, flow bench, sign-off
Total                                   142.8       at most 400 (specification)
======================================= =========== =====================================

The analog figure excludes the control's supply branch, whose current in the convert bench is
that of the co-simulation's output buffers and not of a synthesised control, and the bench's
output-load flip-flops. The reference current includes the DAC's gate buffers, which are
supplied from VREF.

Input range and over-range
--------------------------

The full scale is plus and minus VREF differential (2.0 Vppd) around a 0.6 V common mode, so
each input swings from 0.1 to 1.1 V. Beyond full scale the code saturates at 0 or 255 and the
next conversion is not disturbed: inputs 10 % beyond each end (VINP at 1.15 V and VINN at 0.05
V, and the reverse) give codes 255 and 0, and a mid-scale input converted right after them is
within 1 LSB (recovery bench, schematic, sign-off, at typical, slow_cold and fast_hot). At
slow_cold that input is 70 mV above VDD. The inputs must stay within the supply-order rule
below.

Power-down
----------

With PD asserted and CLK running, the analog blocks draw 2.5 uA at typical, 2.2 uA at slow_cold
and 3.3 uA at fast_hot (recovery bench, schematic, sign-off, limit 5 uA). Of this,
about 1 uA is the VX divider on VREF, which stays on so that the top plates remain at VX, and
about 1.5 uA is the clock buffer, which keeps clocking the control. The S-R latch is held reset
(DECISION low), and the first code after PD is released is within 1 LSB.

Supply order
------------

The pull-up PMOS of the DAC drivers and their gate buffers sit in wells on VREF, but the input
switches' PMOS and the phase generator sit in wells on VDD. With VDD's source held at 0 V:

- VREF alone at 1.0 V drives 1.1 mA (typical) to 2.3 mA (fast_hot) through the pull-ups and
  the input switches into inputs held at 0 V, and 6 to 27 uA into the VDD rail.
- VREF with a full-scale input (VINP at 1.1 V, VINN at 0.1 V) drives 4.1 mA (typical) to
  5.8 mA (fast_hot) into the VDD rail.
- With the rail unpowered (1 Mohm to ground and 100 pF), they lift it to 0.35 V (typical) and
  0.45 V (fast_hot).

With VDD up and VREF still at 0 V, the input switches track a full-scale input onto the bottom
plates, whose pull-up drains then forward-bias into their wells on VREF: 1.1 mA (typical) to
1.6 mA (fast_hot) flows from the inputs into the VREF pin, which rises to 57 to 78 mV.

VREF and VINP, VINN must therefore never rise more than 0.3 V above VDD, and VINP, VINN never
more than 0.3 V above VREF, in power-up as in power-down. The figures come from the supply-order design run (``make supply-order``) on the
schematic at typical and fast_hot.

Wake-up
-------

After the supplies settle, VX and the comparator's input common mode are within 5 mV of
their final values after 3.5 us at typical and 4.0 us at slow_cold (13 and 15 conversions
after reset), so the first 4 us of conversions must be discarded. After PD falls the first
sampling instant is 0.116 us later and already settled, and no conversion needs to be
discarded. These come from the wake-up design run (``make wakeup``) on the schematic, recorded
in the note on the sampling network and DAC.

Curves
------

The spectrum at typical, 1024 codes of a 2.0 Vppd tone at 1.988 MHz, from the model run:

.. image:: spectrum_typical.png
   :width: 80%

SNDR against comparator offset at typical. The tone spans the whole range, so an offset clips
one end. The 46 dB limit is crossed near 11.4 mV, against a measured offset sigma of 2.09 mV:

.. image:: sndr_offset.png
   :width: 80%

Transfer curve at typical from the model, 2048 DC inputs with the corner's noise and
mismatch, and the code error against an ideal quantiser:

.. image:: transfer.png
   :width: 80%

The three plots were made by ``make datasheet-plots`` (``model/plots.py``) from the typical
parameter file and codes of the model run above. The drawn comparator:

.. image:: comparator_layout.png
   :width: 50%

Limitations
-----------

- The macro is not drawn beyond the comparator, so the macro area is a sketch and the
  coupling of its routes into the top plates is not simulated.
- The comparator noise is a ``.noise`` estimate of a copy held in integration, because
  ngspice has no periodic noise analysis.
- At the crossing ff, 1.08 V, 85 C the DAC drivers are unbalanced, and the convert bench there
  reads code 2 as 3 (within the specification's 2 LSB).
- At slow_cold the model's lag law leaves 0.71 mV rms of the track error unexplained.
