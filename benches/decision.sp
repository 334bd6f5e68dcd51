Caurel decision: comparator clock edge to S-R latch output at 1 mV overdrive on floating top plates

* Plate levels are differential at the plate (INP - INN). The bottom nodes move by level/ratio,
* where ratio is the cap_cmim share of the plate (0.555 pF of 0.627 pF with the wire, the top
* switch junctions and the comparator input in reset, measured at typical).
.param cm=0.61 vx=0.70 b0=0.5 ratio=0.885
.param od=1m small=1.5m big=50m
* Plate levels of the timed decisions and of the decisions that set the latch before them,
* corrected from the control section so that the timed ones see exactly od.
.param level_high={od} level_low={-od}
.csparam od={od}
.param shift={(cm-vx)/ratio}
.param tclk=25n tedge=200p

* SUPPLIES
* The comparator has its own 1 ohm feed so that its energy can be read alone.
vvdd_comparator vdd_comparator_source 0 {vdd}
rvdd_comparator vdd_comparator_source vdd 1
vvdd_logic vdd_logic_source 0 {vdd}
rvdd_logic vdd_logic_source vdd_logic 1

* CLOCK
* CLK rises at 5 ns and every 25 ns after, so CMP_CLK rises at 17.5 ns plus whole cycles.
vclk clk_source 0 pulse(0 {vdd} 5n {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 50

* CONTROL SIGNALS
* PD is held for the operating point and released in the first cycle. CMP_EN and TOP move
* just after a CLK edge, as the control and the phase generator would. The comparator is
* never clocked while the top switch is closed.
vpd pd_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vcmp_en cmp_en_source 0 pwl(0 0 30.3n 0 30.4n {vdd} 130.3n {vdd} 130.4n 0 155.3n 0 155.4n {vdd}
+ 330.3n {vdd} 330.4n 0 355.3n 0 355.4n {vdd})
vtop top_source 0 pwl(0 {vdd} 30.3n {vdd} 30.4n 0 130.3n 0 130.4n {vdd} 155.3n {vdd} 155.4n 0
+ 330.3n 0 330.4n {vdd} 355.3n {vdd} 355.4n 0)
vtop_b top_b_source 0 pwl(0 0 30.3n 0 30.4n {vdd} 130.3n {vdd} 130.4n 0 155.3n 0 155.4n {vdd}
+ 330.3n {vdd} 330.4n 0 355.3n 0 355.4n {vdd})
xpd_driver pd pd_source vdd_logic 0 sg13g2_buf_1
xcmp_en_driver cmp_en cmp_en_source vdd_logic 0 sg13g2_buf_1
xtop_driver top top_source vdd_logic 0 sg13g2_buf_2
xtop_b_driver top_b top_b_source vdd_logic 0 sg13g2_buf_2

xclock vdd_logic 0 clk cmp_en pd clk_out cmp_clk clock_buffer

* TOP PLATES
* Each input floats on a 0.555 pF cap_cmim once the top switch opens, as in the DAC. The
* top switch holds both plates at VX while the bottom nodes sit at b0.
vvx vx_source 0 {vx}
rvx vx_source vx 50
xtop_switch vdd 0 vx inn inp top top_b top_switch
xinp_plate inp bottom_p cap_cmim w=19.18e-6 l=19.18e-6 m=1
xinn_plate inn bottom_n cap_cmim w=19.18e-6 l=19.18e-6 m=1
cw_inp inp 0 25f
cw_inn inn 0 25f

* BOTTOM PLATE STIMULUS
* Decisions at 42.5 ns plus 25 ns steps. Levels at the plate:
*   42.5 to 117.5 ns  level_low, level_high (timed), level_high, level_low (timed)
*   142.5 ns          no clock, plates resampled
*   167.5 to 292.5 ns +big six times, then -small at 317.5 ns
*   342.5 ns          no clock, plates resampled
*   367.5 to 492.5 ns -big six times, then +small at 517.5 ns
* Levels change right after the preceding decision is reset.
vbottom_p bottom_p_source 0 pwl(0 {b0} 31n {b0} 31.2n {b0+shift+level_low/2/ratio}
+ 56n {b0+shift+level_low/2/ratio} 56.2n {b0+shift+level_high/2/ratio} 106n {b0+shift+level_high/2/ratio}
+ 106.2n {b0+shift+level_low/2/ratio} 131n {b0+shift+level_low/2/ratio} 131.2n {b0} 156n {b0}
+ 156.2n {b0+shift+big/2/ratio} 306n {b0+shift+big/2/ratio} 306.2n {b0+shift-small/2/ratio}
+ 331n {b0+shift-small/2/ratio} 331.2n {b0} 356n {b0} 356.2n {b0+shift-big/2/ratio}
+ 506n {b0+shift-big/2/ratio} 506.2n {b0+shift+small/2/ratio})
vbottom_n bottom_n_source 0 pwl(0 {b0} 31n {b0} 31.2n {b0+shift-level_low/2/ratio}
+ 56n {b0+shift-level_low/2/ratio} 56.2n {b0+shift-level_high/2/ratio} 106n {b0+shift-level_high/2/ratio}
+ 106.2n {b0+shift-level_low/2/ratio} 131n {b0+shift-level_low/2/ratio} 131.2n {b0} 156n {b0}
+ 156.2n {b0+shift-big/2/ratio} 306n {b0+shift-big/2/ratio} 306.2n {b0+shift+small/2/ratio}
+ 331n {b0+shift+small/2/ratio} 331.2n {b0} 356n {b0} 356.2n {b0+shift+big/2/ratio}
+ 506n {b0+shift+big/2/ratio} 506.2n {b0+shift-small/2/ratio})
rbottom_p bottom_p_source bottom_p 50
rbottom_n bottom_n_source bottom_n 50

* DEVICE UNDER TEST
xcomparator vdd 0 cmp_clk pd inp inn q qb comparator

* LOGIC LOAD
* DECISION goes to a flip-flop data input of the control.
xflop flop_q flop_qn clk_out q vdd_logic vdd_logic 0 sg13g2_dfrbp_1

.tran 10p 530n
.save v(cmp_clk) v(q) v(vdd) v(inp) v(inn) i(vvdd_comparator)

.control
* OVERDRIVE CORRECTION
* The common-mode step after sampling leaves a small difference on the floating plates. A
* first run up to the second timed decision reads the plate at both timed edges, and the
* bottom steps are then solved so that each timed decision sees exactly od at the plate.
tran 10p 125n
let threshold = v(vdd)[0]/2
let plate = v(inp) - v(inn)
let first_rise = -1
let first_fall = -1
meas tran first_rise when v(cmp_clk)=$&threshold rise=2
meas tran first_fall when v(cmp_clk)=$&threshold rise=4
if first_rise < 0 or first_fall < 0
  echo "decision: CMP_CLK did not rise four times in the first run"
  quit 1
end
let first_before_rise = first_rise - 0.1n
let first_before_fall = first_fall - 0.1n
meas tran first_plate_high find plate at=$&first_before_rise
meas tran first_plate_low find plate at=$&first_before_fall
let gain = (first_plate_high - first_plate_low)/(2*od)
let residue = (first_plate_high + first_plate_low)/2
if gain < 0.5 or gain > 1.5
  echo "decision: the plates do not follow the bottom steps"
  quit 1
end
let level_high = (od - residue)/gain
let level_low = (-od - residue)/gain
print residue gain level_high level_low
set level_high = "$&level_high"
set level_low = "$&level_low"
alterparam level_high = $level_high
alterparam level_low = $level_low
destroy all
reset

* TIMED RUN
run
let threshold = v(vdd)[0]/2
let plate = v(inp) - v(inn)

* CLOCK EDGES
* Rises 2 and 4 are the timed decisions, 11 and 18 the decisions after a run of six.
let clock_rise = -1
let clock_fall = -1
let clock_after_highs = -1
let clock_after_lows = -1
meas tran clock_rise when v(cmp_clk)=$&threshold rise=2
meas tran clock_fall when v(cmp_clk)=$&threshold rise=4
meas tran clock_after_highs when v(cmp_clk)=$&threshold rise=11
meas tran clock_after_lows when v(cmp_clk)=$&threshold rise=18
if clock_rise < 0 or clock_fall < 0 or clock_after_highs < 0 or clock_after_lows < 0
  echo "decision: CMP_CLK did not rise eighteen times"
  quit 1
end

* SAMPLED PLATES
* Offset left on the plates by the opening top switch, read before the bottom nodes move.
let sampled_plate_mv = -1e3
meas tran sampled_plate find plate at=30.95n
let sampled_plate_mv = sampled_plate*1e3
print sampled_plate_mv

* LATCH STATE BEFORE EACH CHECKED EDGE
let before_rise = clock_rise - 0.1n
let before_fall = clock_fall - 0.1n
let before_after_highs = clock_after_highs - 0.1n
let before_after_lows = clock_after_lows - 0.1n
meas tran q_before_rise find v(q) at=$&before_rise
meas tran q_before_fall find v(q) at=$&before_fall
meas tran q_before_after_highs find v(q) at=$&before_after_highs
meas tran q_before_after_lows find v(q) at=$&before_after_lows
if q_before_rise > threshold or q_before_fall < threshold
  echo "decision: the setting decisions left Q at the wrong level"
  quit 1
end
if q_before_after_highs < threshold or q_before_after_lows > threshold
  echo "decision: a run of large decisions left Q at the wrong level"
  quit 1
end

* TIMED DECISIONS
* Q must cross within the same half cycle.
let window_rise = clock_rise + 12n
let window_fall = clock_fall + 12n
let q_rise = -1
let q_fall = -1
meas tran q_rise when v(q)=$&threshold rise=1 from=$&clock_rise to=$&window_rise
meas tran q_fall when v(q)=$&threshold fall=1 from=$&clock_fall to=$&window_fall
if q_rise < 0 or q_fall < 0
  echo "decision: Q did not resolve within 12 ns of CMP_CLK"
  quit 1
end

let delay_rise_ns = (q_rise - clock_rise)*1e9
let delay_fall_ns = (q_fall - clock_fall)*1e9
print delay_rise_ns delay_fall_ns

* KICKBACK
* Largest excursion of the plate difference within 1 ns of the timed edges.
let kick_end_rise = clock_rise + 1n
let kick_end_fall = clock_fall + 1n
meas tran plate_before_rise find plate at=$&before_rise
meas tran plate_before_fall find plate at=$&before_fall
meas tran plate_min_rise min plate from=$&clock_rise to=$&kick_end_rise
meas tran plate_max_rise max plate from=$&clock_rise to=$&kick_end_rise
meas tran plate_min_fall min plate from=$&clock_fall to=$&kick_end_fall
meas tran plate_max_fall max plate from=$&clock_fall to=$&kick_end_fall
let kick_rise_mv = max(abs(plate_min_rise - plate_before_rise), abs(plate_max_rise - plate_before_rise))*1e3
let kick_fall_mv = max(abs(plate_min_fall - plate_before_fall), abs(plate_max_fall - plate_before_fall))*1e3
let kick_mv = max(kick_rise_mv, kick_fall_mv)
let plate_rise_mv = plate_before_rise*1e3
let plate_fall_mv = plate_before_fall*1e3
print plate_rise_mv plate_fall_mv kick_mv
if abs(plate_before_rise - od) > 0.02*od or abs(plate_before_fall + od) > 0.02*od
  echo "decision: a timed decision did not see od at the plate"
  quit 1
end

* DECISIONS AFTER A RUN OF SIX
* Each must follow the small level, against the history of the six before it. Q is read
* 11 ns after the edge, while the S-R latch holds it.
let read_after_highs = clock_after_highs + 11n
let read_after_lows = clock_after_lows + 11n
let q_after_highs = -1
let q_after_lows = -1
meas tran q_after_highs find v(q) at=$&read_after_highs
meas tran q_after_lows find v(q) at=$&read_after_lows
meas tran plate_after_highs find plate at=$&before_after_highs
meas tran plate_after_lows find plate at=$&before_after_lows
let plate_after_highs_mv = plate_after_highs*1e3
let plate_after_lows_mv = plate_after_lows*1e3
print plate_after_highs_mv plate_after_lows_mv
if q_after_highs < 0 or q_after_lows < 0
  echo "decision: Q was not read after the runs of six"
  quit 1
end
if q_after_highs > threshold or q_after_lows < threshold
  echo "decision: a small decision after a run of six came out wrong"
  quit 1
end

* ENERGY
* One whole cycle of the comparator around the third decision, which does not flip the latch.
let cycle_start = clock_rise + 24.5n
let cycle_end = cycle_start + 25n
meas tran charge integ i(vvdd_comparator) from=$&cycle_start to=$&cycle_end
let energy_fj = -charge*v(vdd)[0]*1e15
print energy_fj
.endc

.end
