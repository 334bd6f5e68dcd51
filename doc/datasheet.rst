Caurel datasheet
================

Caurel is an 8-bit, 4 MS/s fully differential SAR ADC hard macro on IHP SG13G2 (sg13_lv
devices) for the readout channel of a sensor chip. It converts a 2.0 Vppd input around a 0.6 V
common mode against a 1.0 V reference, in ten cycles of a 40 MHz clock, from the 1.2 V supply
that it shares with the chip's logic. Supply noise reaches the comparator and the sampling
switches as common mode, and VREF feeds nothing but the DAC drivers with their gate buffers and
the VX divider. Device mismatch turns a small part of the common mode into a difference: with
40 mVpp of 1.1 MHz on VDD and the input on the 252 to 253 transition, two of five mismatch
samples mixed those two codes at ff, 1.08 V, 85 C, while no run at mid-scale or at slow_cold
moved a code, and none spread over more than two codes (design run ``make
ripple-transitions``, note on corner crossings, section Ripple on a code transition).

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
RST_N       in     reset of the control, active low; asserted, it clears DOUT to 0 and VALID
                   at once, and it is released through a two-flop synchroniser (see Latency)
PD          in     power-down: the comparator clock stops, the S-R latch is reset, the inputs
                   are tracked, and DOUT and VALID are cleared as by RST_N; released, it has
                   the latency of a reset release
DOUT[7:0]   out    offset binary code of the last complete conversion, updated at rise 0 (the
                   rising CLK edge that starts a conversion); 0 while RST_N is low or PD high
                   and until the first VALID after their release
VALID       out    high for the cycle after each rise 0 that ends a complete conversion, never
                   for one cut by RST_N or PD
=========== ====== ===========================================================================

Latency
-------

Counting the rising CLK edges after RST_N rises or PD falls (the release between two edges),
the synchroniser makes the third edge rise 0 of the first conversion. The input is tracked
until the fifth edge (rise 2), its sampling instant, and the thirteenth edge raises the first
VALID with that conversion's code on DOUT. Every later conversion takes ten cycles, so each code
comes ten edges after the one before, 200 ns after its own sampling instant. The control's
self-checking bench (the logic bench's sign-off row) checks the first VALID at the thirteenth
edge after each of its resets and power-downs, and DOUT at 0 and VALID low from 10 ps after
RST_N falls or PD rises until the release.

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
extraction). The table is generated from the sign-off run that its first line names, by
``make results`` (``doc/results.py``); no figure in it is copied by hand.

.. include:: results/signoff.rst

The plots below come from an older model run, ``signoff sim signoff/caurel.toml model --corner
typical`` on the files of commit 5732724, before the DAC drivers and the input switch were
changed and before the model drew kT/C noise. Its SNDR at typical was 49.66 dB, and the plots
were not made again.

The SNDR is also measured once on transistors, with the extracted comparator, beside the model
on the same sampling instants: 128 conversions of a 2.0 Vppd tone at 1.969 MHz, a design run
outside CI. The transistors read a few tenths of a dB below the model, mostly from a larger
third harmonic (note on the real-number model, section SNDR on transistors):

.. include:: results/transistor_sndr.rst

Area
----

The drawn comparator is 13.95 x 21.85 um (307 um2 by signoff's ``comparator.area_um2``). The
rest of the macro is not drawn. The floorplan sketch, from device areas, gives 192 x 170 um
(32,600 um2), of which the VREF decoupling takes 16,400 um2. The routed control has 2785 um2 of
cells, more than the 2259 um2 that the floorplan assumed (see the note on the macro floorplan).

Power
-----

The results table gives the power at typical and 4 MS/s: the analog blocks from VDD and the
reference current from VREF (convert bench), the routed control (flow bench) and their sum,
against the specification's 0.4 mW. The analog figure excludes the control's supply branch, whose current in the convert bench is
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

With PD asserted and CLK running, the analog blocks draw the current of the results table
(recovery bench, the project's limit 5 uA). Of this, about 1 uA is the VX divider on VREF, which stays on so that the top plates remain at VX, and
about 1.5 uA is the clock buffer, which keeps clocking the control. The S-R latch is held reset
(DECISION low), and the first code after PD is released is within 1 LSB.

Supply order
------------

The pull-up PMOS of the DAC drivers and their gate buffers sit in wells on VREF, but the input
switches' PMOS and the phase generator sit in wells on VDD. The supply-order design run
(``make supply-order``, schematic, typical and fast_hot) holds VDD's source at 0 V through
1 ohm, or leaves the rail unpowered (1 Mohm to ground and 100 pF), and brings up VREF at 1.0 V
and the input at its full-scale peak (VINP at 1.1 V, VINN at 0.1 V), alone and together; the
last case has VDD up, SAMPLE high and VREF at 0 V. Currents are averages over the last 100 ns
of a 400 ns run:

.. include:: results/supply_order.rst

With VDD held at 0 V, VREF and a full-scale input drive milliamperes into the VDD rail through
the forward-biased junctions of the p+ on VREF and on the inputs in wells tied to VDD, and with
the rail unpowered they lift it by a few hundred millivolts. With VDD up and VREF at 0 V the
input switches track the input onto the bottom plates, whose pull-up drains then forward-bias
into their wells on VREF, so current flows from the inputs into the VREF pin.

VREF and VINP, VINN must therefore never rise more than 0.3 V above VDD, and VINP, VINN never
more than 0.3 V above VREF, in power-up as in power-down.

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
- At the crossings ff, 1.08 V, 85 C and sf, 1.08 V, 85 C the end-of-range plate offset misses
  its 0.3 mV budget (the note on corner crossings, section Ends of the range); the convert
  bench at ff, 1.08 V, 85 C reads all eight codes exact.
- At slow_cold the model's lag law leaves part of the track error unexplained (the track fit
  residual in the model note's parameter table), so its slow_cold SNDR is somewhat
  optimistic.
