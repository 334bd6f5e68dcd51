Caurel comparator decision: clock edge to S-R latch output at 1 mV overdrive, comparator and kit parts only

.param cm=0.61 od=1m
.param tclk=25n tedge=200p
.csparam od={od}

* SUPPLIES
vvdd_comparator vdd_comparator_source 0 {vdd}
rvdd_comparator vdd_comparator_source vdd 1
vvdd_logic vdd_logic_source 0 {vdd}
rvdd_logic vdd_logic_source vdd_logic 1

* CLOCK AND POWER-DOWN
* Kit buffers stand in for the clock buffer's output stage. The comparator clock rises at
* 17.5 ns plus whole cycles. The flip-flop that loads Q is clocked in the opposite phase, as
* CLK_LOGIC is in the converter.
vclk clk_source 0 pulse(0 {vdd} {17.5n-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk_feed 50
xclock_driver cmp_clk clk_feed vdd_logic 0 sg13g2_buf_4
xflop_clock_driver flop_clock clk_feed vdd_logic 0 sg13g2_inv_1
vpd pd_source 0 pwl(0 {vdd} 10n {vdd} {10n+tedge} 0)
rpd pd_source pd_feed 50
xpd_driver pd pd_feed vdd_logic 0 sg13g2_buf_1

* INPUTS
* Each plate is a 0.5 pF cap_cmim fed through 50 ohm and a 2 kohm rppd (1 ns), so the
* plate carries exactly the source's level once the kick of the last decision has settled.
* Decisions at 17.5, 42.5, 67.5 and 92.5 ns see -od, +od (timed), +od and -od (timed).
* Levels change 1 ns after the preceding decision is reset.
vinp inp_source 0 pwl(0 {cm-od/2} 31n {cm-od/2} {31n+tedge} {cm+od/2} 81n {cm+od/2}
+ {81n+tedge} {cm-od/2})
vinn inn_source 0 pwl(0 {cm+od/2} 31n {cm+od/2} {31n+tedge} {cm-od/2} 81n {cm-od/2}
+ {81n+tedge} {cm+od/2})
rinp_source inp_source inp_feed 50
rinn_source inn_source inn_feed 50
xinp_resistor inp_feed inp 0 rppd w=0.5e-6 l=3.6e-6 m=1 b=0
xinn_resistor inn_feed inn 0 rppd w=0.5e-6 l=3.6e-6 m=1 b=0
xinp_plate inp 0 cap_cmim w=18e-6 l=18e-6 m=1
xinn_plate inn 0 cap_cmim w=18e-6 l=18e-6 m=1

* DEVICE UNDER TEST
xcomparator vdd 0 cmp_clk pd inp inn q qb comparator

* LOGIC LOAD
xflop flop_q flop_qn flop_clock q vdd_logic vdd_logic 0 sg13g2_dfrbp_1

.tran 10p 105n
.save v(cmp_clk) v(q) v(vdd) v(inp) v(inn)

.control
run
let threshold = v(vdd)[0]/2
let plate = v(inp) - v(inn)

* CLOCK EDGES
let clock_set_low = -1
let clock_rise = -1
let clock_set_high = -1
let clock_fall = -1
meas tran clock_set_low when v(cmp_clk)=$&threshold rise=1
meas tran clock_rise when v(cmp_clk)=$&threshold rise=2
meas tran clock_set_high when v(cmp_clk)=$&threshold rise=3
meas tran clock_fall when v(cmp_clk)=$&threshold rise=4
if clock_set_low < 0 or clock_rise < 0 or clock_set_high < 0 or clock_fall < 0
  echo "comparator decision: CMP_CLK did not rise four times"
  quit 1
end

* LATCH STATE BEFORE THE TIMED EDGES
let before_rise = clock_rise - 0.1n
let before_fall = clock_fall - 0.1n
meas tran q_before_rise find v(q) at=$&before_rise
meas tran q_before_fall find v(q) at=$&before_fall
if q_before_rise > threshold or q_before_fall < threshold
  echo "comparator decision: the setting decisions left Q at the wrong level"
  quit 1
end

* PLATE LEVELS
meas tran plate_before_rise find plate at=$&before_rise
meas tran plate_before_fall find plate at=$&before_fall
let plate_rise_mv = plate_before_rise*1e3
let plate_fall_mv = plate_before_fall*1e3
print plate_rise_mv plate_fall_mv
if abs(plate_before_rise - od) > 0.02*od or abs(plate_before_fall + od) > 0.02*od
  echo "comparator decision: a timed decision did not see od at the plate"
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
  echo "comparator decision: Q did not resolve within 12 ns of CMP_CLK"
  quit 1
end
let delay_rise_ns = (q_rise - clock_rise)*1e9
let delay_fall_ns = (q_fall - clock_fall)*1e9
print delay_rise_ns delay_fall_ns
.endc

.end
