* Static top-plate offset at the ends of the range and at mid-scale, read before the last decision

.include build/netlist/dac_unit.spice
.include build/netlist/dac_cell.spice
.include build/netlist/dac_cell_ground.spice
.include build/netlist/top_switch.spice
.include build/netlist/phase_generator.spice
.include build/netlist/vx_reference.spice
.include build/netlist/comparator.spice
.include build/netlist/clock_buffer.spice
.include build/netlist/dac_gate_buffer.spice
.include spice/dac_array.spice
.include sg13g2_stdcell.spice

.param lsb={2*vref/256}
.param cm=0.6 difference=0
.param tclk=25n tedge=200p
.param t_sample=51n t_step=76n
.param p6=0 p5=0 p4=0 p3=0 p2=0 p1=0 p0=0
.param n6=0 n5=0 n4=0 n3=0 n2=0 n1=0 n0=0
.csparam lsb={2*vref/256}

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreference vref_source 0 {vref}
rreference vref_source vref 50
vss vss 0 0

* INPUTS
vinp vinp_source 0 {cm+difference/2}
rinp vinp_source vinp 50
vinn vinn_source 0 {cm-difference/2}
rinn vinn_source vinn 50

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 50

* CONTROL LINES
* SAMPLE falls just after rise 2. The control sets one weight a cycle, index 6 at rise 3 down to
* index 0 at rise 9, 1 ns after each edge. CMP_EN stays low, so the comparator is never clocked.
vsample sample_source 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample+tedge} 0)
rsample sample_source sample_in 50
xsample_driver sample sample_in vdd vss sg13g2_buf_4
vcmp_en cmp_en_source 0 0
rcmp_en cmp_en_source cmp_en 50

vdown_p6 down_p6_source 0 pwl(0 0 {t_step} 0 {t_step+tedge} {p6*vdd})
vdown_p5 down_p5_source 0 pwl(0 0 {t_step+tclk} 0 {t_step+tclk+tedge} {p5*vdd})
vdown_p4 down_p4_source 0 pwl(0 0 {t_step+2*tclk} 0 {t_step+2*tclk+tedge} {p4*vdd})
vdown_p3 down_p3_source 0 pwl(0 0 {t_step+3*tclk} 0 {t_step+3*tclk+tedge} {p3*vdd})
vdown_p2 down_p2_source 0 pwl(0 0 {t_step+4*tclk} 0 {t_step+4*tclk+tedge} {p2*vdd})
vdown_p1 down_p1_source 0 pwl(0 0 {t_step+5*tclk} 0 {t_step+5*tclk+tedge} {p1*vdd})
vdown_p0 down_p0_source 0 pwl(0 0 {t_step+6*tclk} 0 {t_step+6*tclk+tedge} {p0*vdd})
vdown_n6 down_n6_source 0 pwl(0 0 {t_step} 0 {t_step+tedge} {n6*vdd})
vdown_n5 down_n5_source 0 pwl(0 0 {t_step+tclk} 0 {t_step+tclk+tedge} {n5*vdd})
vdown_n4 down_n4_source 0 pwl(0 0 {t_step+2*tclk} 0 {t_step+2*tclk+tedge} {n4*vdd})
vdown_n3 down_n3_source 0 pwl(0 0 {t_step+3*tclk} 0 {t_step+3*tclk+tedge} {n3*vdd})
vdown_n2 down_n2_source 0 pwl(0 0 {t_step+4*tclk} 0 {t_step+4*tclk+tedge} {n2*vdd})
vdown_n1 down_n1_source 0 pwl(0 0 {t_step+5*tclk} 0 {t_step+5*tclk+tedge} {n1*vdd})
vdown_n0 down_n0_source 0 pwl(0 0 {t_step+6*tclk} 0 {t_step+6*tclk+tedge} {n0*vdd})
rdown_p6 down_p6_source down_p6_in 50
rdown_p5 down_p5_source down_p5_in 50
rdown_p4 down_p4_source down_p4_in 50
rdown_p3 down_p3_source down_p3_in 50
rdown_p2 down_p2_source down_p2_in 50
rdown_p1 down_p1_source down_p1_in 50
rdown_p0 down_p0_source down_p0_in 50
rdown_n6 down_n6_source down_n6_in 50
rdown_n5 down_n5_source down_n5_in 50
rdown_n4 down_n4_source down_n4_in 50
rdown_n3 down_n3_source down_n3_in 50
rdown_n2 down_n2_source down_n2_in 50
rdown_n1 down_n1_source down_n1_in 50
rdown_n0 down_n0_source down_n0_in 50
xdown_p6 down_p6_logic down_p6_in vdd vss sg13g2_buf_4
xdown_p5 down_p5_logic down_p5_in vdd vss sg13g2_buf_4
xdown_p4 down_p4_logic down_p4_in vdd vss sg13g2_buf_4
xdown_p3 down_p3_logic down_p3_in vdd vss sg13g2_buf_4
xdown_p2 down_p2_logic down_p2_in vdd vss sg13g2_buf_4
xdown_p1 down_p1_logic down_p1_in vdd vss sg13g2_buf_4
xdown_p0 down_p0_logic down_p0_in vdd vss sg13g2_buf_4
xdown_n6 down_n6_logic down_n6_in vdd vss sg13g2_buf_4
xdown_n5 down_n5_logic down_n5_in vdd vss sg13g2_buf_4
xdown_n4 down_n4_logic down_n4_in vdd vss sg13g2_buf_4
xdown_n3 down_n3_logic down_n3_in vdd vss sg13g2_buf_4
xdown_n2 down_n2_logic down_n2_in vdd vss sg13g2_buf_4
xdown_n1 down_n1_logic down_n1_in vdd vss sg13g2_buf_4
xdown_n0 down_n0_logic down_n0_in vdd vss sg13g2_buf_4

* CONVERTER CORE
xclock vdd vss clk cmp_en vss clk_out cmp_clk clock_buffer
xphase vdd vss sample top top_b track track_b drive_logic drive_b phase_generator

* DAC GATE LEVEL
* As in the converter, the driver gates swing from ground to VREF.
xgate_p6 vref vss down_p6_logic down_p6 dac_gate_buffer strength=1
xgate_p5 vref vss down_p5_logic down_p5 dac_gate_buffer strength=1
xgate_p4 vref vss down_p4_logic down_p4 dac_gate_buffer strength=1
xgate_p3 vref vss down_p3_logic down_p3 dac_gate_buffer strength=1
xgate_p2 vref vss down_p2_logic down_p2 dac_gate_buffer strength=1
xgate_p1 vref vss down_p1_logic down_p1 dac_gate_buffer strength=1
xgate_p0 vref vss down_p0_logic down_p0 dac_gate_buffer strength=1
xgate_n6 vref vss down_n6_logic down_n6 dac_gate_buffer strength=1
xgate_n5 vref vss down_n5_logic down_n5 dac_gate_buffer strength=1
xgate_n4 vref vss down_n4_logic down_n4 dac_gate_buffer strength=1
xgate_n3 vref vss down_n3_logic down_n3 dac_gate_buffer strength=1
xgate_n2 vref vss down_n2_logic down_n2 dac_gate_buffer strength=1
xgate_n1 vref vss down_n1_logic down_n1 dac_gate_buffer strength=1
xgate_n0 vref vss down_n0_logic down_n0 dac_gate_buffer strength=1
xgate_drive vref vss drive_logic drive dac_gate_buffer strength=4

xvx vref vss vx vx_reference
xdacp vdd vss vref vinp topp
+ down_p6 down_p5 down_p4 down_p3 down_p2 down_p1 down_p0
+ down_n6 down_n5 down_n4 down_n3 down_n2 down_n1 down_n0
+ track track_b drive drive_b dac_array
xdacn vdd vss vref vinn topn
+ down_n6 down_n5 down_n4 down_n3 down_n2 down_n1 down_n0
+ down_p6 down_p5 down_p4 down_p3 down_p2 down_p1 down_p0
+ track track_b drive drive_b dac_array
xtop vdd vss vx topp topn top top_b top_switch
xcomparator vdd vss cmp_clk vss topn topp decision decision_b comparator

* LOADS
xflop flop_q flop_qn clk_out decision vdd vdd vss sg13g2_dfrbp_1
cw_topp topp vss 30f
cw_topn topn vss 30f
cw_vx vx vss 20f
cw_cmp_clk cmp_clk vss 8f
cw_decision decision vss 6f
cw_clk_out clk_out vss 15f
cw_sample sample vss 10f
cw_top top vss 20f
cw_top_b top_b vss 20f
cw_track track vss 30f
cw_track_b track_b vss 30f
cw_drive drive vss 30f
cw_drive_b drive_b vss 30f
cw_down_p6 down_p6 vss 12f
cw_down_p5 down_p5 vss 12f
cw_down_p4 down_p4 vss 12f
cw_down_p3 down_p3 vss 12f
cw_down_p2 down_p2 vss 12f
cw_down_p1 down_p1 vss 12f
cw_down_p0 down_p0 vss 12f
cw_down_n6 down_n6 vss 12f
cw_down_n5 down_n5 vss 12f
cw_down_n4 down_n4 vss 12f
cw_down_n3 down_n3 vss 12f
cw_down_n2 down_n2 vss 12f
cw_down_n1 down_n1 vss 12f
cw_down_n0 down_n0 vss 12f
cw_vinp vinp vss 25f
cw_vinn vinn vss 25f

* The floating driver nodes need rshunt for the operating point of the two arrays; 0.1 Tohm, as in
* the kickback testbench, because 1 Tohm leaves sf at 1.08 V and -40 C without one.
.option method=gear reltol=1e-4 rshunt=1e11
.save v(topp) v(topn) v(cmp_clk)

.control
set failed = 0
set offsets = ( )
let t_first = 62.4n
let t_last = 237.4n

* PATTERNS
* Each input sets the residue before the last decision ideally to zero, so the plate difference
* read there is the offset itself. Cases 4 and 6 are 10 % of the range beyond each end (plus and
* minus 1.2 V), each paired with a mid-scale case of the same ideal residue, which cancels the
* gain and the curvature of the top plate's junctions.
* Values that outlive a run are kept in variables, because each run makes a new plot.
foreach case 1 2 3 4 5 6 7
  foreach line p6 p5 p4 p3 p2 p1 p0 n6 n5 n4 n3 n2 n1 n0
    alterparam $line = 0
  end
  if $case = 1 or $case = 5 or $case = 7
    foreach line n6 p5 p4 p3 p2 p1 p0
      alterparam $line = 1
    end
  end
  if $case = 2 or $case = 4
    foreach line p6 p5 p4 p3 p2 p1 p0
      alterparam $line = 1
    end
  end
  if $case = 3 or $case = 6
    foreach line n6 n5 n4 n3 n2 n1 n0
      alterparam $line = 1
    end
  end
  if $case = 1
    set name = mid
    let input = lsb
  end
  if $case = 2
    set name = zero
    let input = -127*lsb
  end
  if $case = 3
    set name = full
    let input = 127*lsb
  end
  if $case = 4
    set name = over_zero
    let input = -1.2
  end
  if $case = 5
    set name = over_zero_mid
    let input = -1.2 + 128*lsb
  end
  if $case = 6
    set name = over_full
    let input = 1.2
  end
  if $case = 7
    set name = over_full_mid
    let input = 1.2 - 126*lsb
  end
  set input = "$&input"
  alterparam difference = $input
  reset
  tran 100p 238n

  let plate = v(topn) - v(topp)
  let common = (v(topn) + v(topp))/2
  let offset = 1e9
  let cm_first = 1e9
  let cm_last = 1e9
  let high_p = 1e9
  let high_n = 1e9
  let clock_max = 1e9
  meas tran offset find plate at=$&t_last
  meas tran cm_first find common at=$&t_first
  meas tran cm_last find common at=$&t_last
  meas tran high_p max v(topp) from=55n to=$&t_first
  meas tran high_n max v(topn) from=55n to=$&t_first
  meas tran clock_max max v(cmp_clk) from=55n to=$&t_last
  if offset > 1 or cm_first > 2 or cm_last > 2 or high_p > 2 or high_n > 2 or clock_max > 0.1
    echo plate_offset: $name not measured
    quit 1
  end
  let high_first_v = max(high_p, high_n)
  let offset_mv = offset*1000
  set offsets = ( $offsets "$&offset_mv" )
  echo $name input_v = $input offset_mv = $&offset_mv cm_first_v = $&cm_first cm_last_v = $&cm_last high_first_v = $&high_first_v
  if cm_first < 0.5 or cm_first > 0.7 or cm_last < 0.5 or cm_last > 0.7
    echo plate_offset: $name common mode outside 0.5 to 0.7 V
    set failed = 1
  end
end

* FIGURES
* The end pattern further from mid-scale, whichever sign it has.
let zero_less_mid_mv = $offsets[2] - $offsets[1]
let full_less_mid_mv = $offsets[3] - $offsets[1]
let end_less_mid_mv = zero_less_mid_mv
if abs(full_less_mid_mv) > abs(zero_less_mid_mv)
  let end_less_mid_mv = full_less_mid_mv
end
let over_zero_less_mid_mv = $offsets[4] - $offsets[5]
let over_full_less_mid_mv = $offsets[6] - $offsets[7]
echo zero_less_mid_mv = $&zero_less_mid_mv
echo full_less_mid_mv = $&full_less_mid_mv
echo end_less_mid_mv = $&end_less_mid_mv
echo over_zero_less_mid_mv = $&over_zero_less_mid_mv
echo over_full_less_mid_mv = $&over_full_less_mid_mv

if $failed = 1
  quit 1
end
quit 0
.endc
.end
