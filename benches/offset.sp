Caurel offset: input-referred comparator offset of one mismatch sample by bisection

.param cm=0.61 preset=40m
.param tclk=25n tedge=200p
* Trial inputs of the two searches, set from the control loop below.
.param trial_after_low=0 trial_after_high=0

* SUPPLIES
vvdd_comparator vdd_comparator_source 0 {vdd}
rvdd_comparator vdd_comparator_source vdd 1
vvdd_logic vdd_logic_source 0 {vdd}
rvdd_logic vdd_logic_source vdd_logic 1

* CLOCK
* CLK rises at 5 ns and every 25 ns after, so CMP_CLK rises at 17.5 ns plus whole cycles.
vclk clk_source 0 pulse(0 {vdd} 5n {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 50

* CONTROL SIGNALS
vpd pd_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vcmp_en cmp_en_source 0 pwl(0 0 30.3n 0 30.4n {vdd})
xpd_driver pd pd_source vdd_logic 0 sg13g2_buf_1
xcmp_en_driver cmp_en cmp_en_source vdd_logic 0 sg13g2_buf_1

xclock vdd_logic 0 clk cmp_en pd clk_out cmp_clk clock_buffer

* INPUTS
* Decisions at 42.5, 67.5, 92.5 and 117.5 ns see -preset, trial_after_low, +preset and
* trial_after_high. Each trial thus follows a known latch state, and the two searches
* bracket the small history dependence of the threshold.
.param d1={-preset/2} d2={trial_after_low/2} d3={preset/2} d4={trial_after_high/2}
vinp inp_source 0 pwl(0 {cm+d1} 56n {cm+d1} 56.2n {cm+d2} 81n {cm+d2} 81.2n {cm+d3}
+ 106n {cm+d3} 106.2n {cm+d4})
vinn inn_source 0 pwl(0 {cm-d1} 56n {cm-d1} 56.2n {cm-d2} 81n {cm-d2} 81.2n {cm-d3}
+ 106n {cm-d3} 106.2n {cm-d4})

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

.tran 0.2n 129n
.save v(q) v(vdd)

.control
set range = 25m
set low_a = -$range
set high_a = $range
set low_b = -$range
set high_b = $range

* BISECTION
* Both searches move together, one run per step. Q is read 11.5 ns after each
* decision, while the S-R latch holds it.
repeat 12
  let trial_a = ($low_a + $high_a)/2
  let trial_b = ($low_b + $high_b)/2
  set trial_a = "$&trial_a"
  set trial_b = "$&trial_b"
  alterparam trial_after_low = $trial_a
  alterparam trial_after_high = $trial_b
  reset
  run

  let threshold = v(vdd)[0]/2
  let q_preset_low = -1
  let q_preset_high = -1
  let q_a = -1
  let q_b = -1
  meas tran q_preset_low find v(q) at=54n
  meas tran q_a find v(q) at=79n
  meas tran q_preset_high find v(q) at=104n
  meas tran q_b find v(q) at=128.5n
  if q_preset_low < 0 or q_a < 0 or q_preset_high < 0 or q_b < 0
    echo "offset: Q was not read"
    quit 1
  end
  if q_preset_low > threshold or q_preset_high < threshold
    echo "offset: the preset decisions did not set the latch"
    quit 1
  end
  if abs(q_a - threshold) < threshold/2 or abs(q_b - threshold) < threshold/2
    echo "offset: Q is not at a logic level after the trial decision"
    quit 1
  end

  if q_a > threshold
    set high_a = $trial_a
  else
    set low_a = $trial_a
  end
  if q_b > threshold
    set high_b = $trial_b
  else
    set low_b = $trial_b
  end
  destroy all
end

* RESULT
let offset_after_low = ($low_a + $high_a)/2
let offset_after_high = ($low_b + $high_b)/2
let limit = $range - 0.1m
if abs(offset_after_low) > limit or abs(offset_after_high) > limit
  echo "offset: the threshold lies outside the search range of 25 mV"
  quit 1
end
let offset_mv = (offset_after_low + offset_after_high)/2*1e3
let hysteresis_mv = (offset_after_low - offset_after_high)*1e3
print offset_mv hysteresis_mv
.endc

.end
