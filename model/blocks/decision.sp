Caurel model block run: comparator decision time against overdrive, from the falling CLK edge at the clock buffer

* The circuit is that of the offset trim search, so that the thresholds it found after each
* latch state hold here too. inputs.spice sets threshold_after_low and threshold_after_high
* from the offset run of the same corner.
.include inputs.spice
.param cm=0.61 preset=40m
.param od_a=1m od_b=0.1m od_c=10m
.csparam od_a={od_a} od_b={od_b} od_c={od_c}
.param tclk=25n tedge=200p

* SUPPLIES
vvdd_comparator vdd_comparator_source 0 {vdd}
rvdd_comparator vdd_comparator_source vdd 1
vvdd_logic vdd_logic_source 0 {vdd}
rvdd_logic vdd_logic_source vdd_logic 1

* CLOCK
* CLK rises at 5 ns and every 25 ns after, so CLK falls and CMP_CLK rises at 17.5 ns plus whole cycles.
vclk clk_source 0 pulse(0 {vdd} 5n {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 50

* CONTROL SIGNALS
vpd pd_source 0 pwl(0 {vdd} 10n {vdd} {10n+tedge} 0)
vcmp_en cmp_en_source 0 pwl(0 0 30.3n 0 {30.3n+tedge} {vdd})
rpd pd_source pd_feed 50
rcmp_en cmp_en_source cmp_en_feed 50
xpd_driver pd pd_feed vdd_logic 0 sg13g2_buf_1
xcmp_en_driver cmp_en cmp_en_feed vdd_logic 0 sg13g2_buf_1

xclock vdd_logic 0 clk cmp_en pd clk_out cmp_clk clock_buffer

* INPUTS
* Decisions at 42.5 ns plus 25 ns steps, four for each overdrive: -preset, threshold_after_low
* + od (timed), +preset, threshold_after_high - od (timed). Levels change 1 ns after the
* preceding decision is reset, as in the offset trim search.
.param low={-preset} high={preset}
.param ra={threshold_after_low+od_a} fa={threshold_after_high-od_a}
.param rb={threshold_after_low+od_b} fb={threshold_after_high-od_b}
.param rc={threshold_after_low+od_c} fc={threshold_after_high-od_c}
vinp inp_source 0 pwl(0 {cm+low/2}
+ 56n {cm+low/2} 56.2n {cm+ra/2} 81n {cm+ra/2} 81.2n {cm+high/2} 106n {cm+high/2} 106.2n {cm+fa/2}
+ 131n {cm+fa/2} 131.2n {cm+low/2} 156n {cm+low/2} 156.2n {cm+rb/2} 181n {cm+rb/2} 181.2n {cm+high/2}
+ 206n {cm+high/2} 206.2n {cm+fb/2} 231n {cm+fb/2} 231.2n {cm+low/2} 256n {cm+low/2} 256.2n {cm+rc/2}
+ 281n {cm+rc/2} 281.2n {cm+high/2} 306n {cm+high/2} 306.2n {cm+fc/2})
vinn inn_source 0 pwl(0 {cm-low/2}
+ 56n {cm-low/2} 56.2n {cm-ra/2} 81n {cm-ra/2} 81.2n {cm-high/2} 106n {cm-high/2} 106.2n {cm-fa/2}
+ 131n {cm-fa/2} 131.2n {cm-low/2} 156n {cm-low/2} 156.2n {cm-rb/2} 181n {cm-rb/2} 181.2n {cm-high/2}
+ 206n {cm-high/2} 206.2n {cm-fb/2} 231n {cm-fb/2} 231.2n {cm-low/2} 256n {cm-low/2} 256.2n {cm-rc/2}
+ 281n {cm-rc/2} 281.2n {cm-high/2} 306n {cm-high/2} 306.2n {cm-fc/2})

* DAC top plates: 50 ohm source, 2 kohm rppd and 0.5 pF cap_cmim a side (1 ns).
rinp_source inp_source inp_feed 50
rinn_source inn_source inn_feed 50
xinp_resistor inp_feed inp 0 rppd w=0.5e-6 l=3.6e-6 m=1 b=0
xinn_resistor inn_feed inn 0 rppd w=0.5e-6 l=3.6e-6 m=1 b=0
xinp_plate inp 0 cap_cmim w=18e-6 l=18e-6 m=1
xinn_plate inn 0 cap_cmim w=18e-6 l=18e-6 m=1

* DEVICE UNDER TEST
xcomparator vdd 0 cmp_clk pd inp inn q qb comparator

* LOGIC LOAD
xflop flop_q flop_qn clk_out q vdd_logic vdd_logic 0 sg13g2_dfrbp_1

.tran 10p 330n
.save v(clk) v(cmp_clk) v(q) v(vdd) v(inp) v(inn) v(xcomparator.drain_p) v(xcomparator.drain_n)

.control
run
let threshold = v(vdd)[0]/2
let plate = v(inp) - v(inn)
let drains = (v(xcomparator.drain_p) + v(xcomparator.drain_n))/2
let overdrive_a_mv = od_a*1e3
let overdrive_b_mv = od_b*1e3
let overdrive_c_mv = od_c*1e3
print overdrive_a_mv overdrive_b_mv overdrive_c_mv

* TIMED DECISIONS
* Decisions 2, 4 and so on are timed, rising Q first for each overdrive. CLK falls once before
* CMP_EN rises, so decision m follows CLK fall m + 1.
let index = 0
foreach name rise_a fall_a rise_b fall_b rise_c fall_c
  let index = index + 1
  let edge = 2*index
  let clock_edge = edge + 1
  let rising = index - 2*floor(index/2)
  let clock_fall = -1
  let clock_rise = -1
  meas tran clock_fall when v(clk)=$&threshold fall=$&clock_edge
  meas tran clock_rise when v(cmp_clk)=$&threshold rise=$&edge
  if clock_fall < 0 or clock_rise < 0
    echo "decision: CLK or CMP_CLK edge missing before $name"
    quit 1
  end
  let before = clock_fall - 0.1n
  let window = clock_fall + 12n
  let q_before = -1
  let q_cross = -1
  meas tran q_before find v(q) at=$&before
  if q_before < -0.5
    echo "decision: Q was not read before $name"
    quit 1
  end
  if rising > 0.5
    if q_before > threshold
      echo "decision: the preset decision left Q high before $name"
      quit 1
    end
    meas tran q_cross when v(q)=$&threshold rise=1 from=$&clock_fall to=$&window
  else
    if q_before < threshold
      echo "decision: the preset decision left Q low before $name"
      quit 1
    end
    meas tran q_cross when v(q)=$&threshold fall=1 from=$&clock_fall to=$&window
  end
  if q_cross < 0
    echo "decision: Q did not resolve within 12 ns for $name"
    quit 1
  end

  * The integration window ends when the drains' common mode has fallen to VDD/2, which is
  * about when the latch pair takes over.
  let drain_end = -1
  meas tran drain_end when drains=$&threshold fall=1 from=$&clock_rise to=$&window
  if drain_end < 0
    echo "decision: the drains did not fall for $name"
    quit 1
  end
  let plate_level = 1e9
  meas tran plate_level find plate at=$&before
  if plate_level > 1
    echo "decision: the plates were not read before $name"
    quit 1
  end
  let delay_$name = (q_cross - clock_fall)*1e9
  let integration_$name = (drain_end - clock_rise)*1e9
  let plate_$name = plate_level*1e3
  print delay_$name integration_$name plate_$name
end
.endc

.end
