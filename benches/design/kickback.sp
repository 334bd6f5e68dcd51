* Comparator kickback through the DAC drivers: small residues at the ends of the range and at mid-scale

.include build/netlist/dac_unit.spice
.include build/netlist/dac_cell.spice
.include build/netlist/dac_cell_ground.spice
.include build/netlist/dac_gate_buffer.spice
.include build/netlist/top_switch.spice
.include build/netlist/phase_generator.spice
.include build/netlist/vx_reference.spice
.include build/netlist/comparator.spice
.include build/netlist/clock_buffer.spice
.include spice/dac_array.spice
.include sg13g2_stdcell.spice

.param lsb={2*vref/256}
.param cm=0.6 difference=0
.param tclk=25n tedge=200p
.param t_sample=51n t_set=76n
.param clocked=1
.param p6=0 p5=0 p4=0 p3=0 p2=0 p1=0 p0=0
.param n6=0 n5=0 n4=0 n3=0 n2=0 n1=0 n0=0
.csparam half={vdd/2}
.csparam lsb={2*vref/256}

* SUPPLIES
* The phase generator has its own feed so that the charge of its drivers can be read.
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vsupply_phase vdd_phase_source 0 {vdd}
rsupply_phase vdd_phase_source vdd_phase 1
vreference vref_source 0 {vref}
rreference vref_source vref 50
vss vss 0 0

* INPUTS
vinp vinp_source 0 {cm+difference/2}
rinp vinp_source vinp 50
vinn vinn_source 0 {cm-difference/2}
rinn vinn_source vinn 50

* CLOCK
* CLK rises at 0 and every 25 ns, so the comparator fires at 12.6 ns plus whole cycles.
vclk clk_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 50

* CONTROL LINES
* The network starts in track mode, because floating top plates have no operating point. SAMPLE
* falls 0.9 ns after a rising CLK, and the DOWN pattern and CMP_EN follow one cycle later.
vsample sample_source 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample+tedge} 0)
rsample sample_source sample_in 50
xsample_driver sample sample_in vdd vss sg13g2_buf_4
vcmp_en cmp_en_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {clocked*vdd})
rcmp_en cmp_en_source cmp_en_in 50
xcmp_en_driver cmp_en cmp_en_in vdd vss sg13g2_buf_4

vdown_p6 down_p6_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {p6*vdd})
vdown_p5 down_p5_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {p5*vdd})
vdown_p4 down_p4_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {p4*vdd})
vdown_p3 down_p3_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {p3*vdd})
vdown_p2 down_p2_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {p2*vdd})
vdown_p1 down_p1_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {p1*vdd})
vdown_p0 down_p0_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {p0*vdd})
vdown_n6 down_n6_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {n6*vdd})
vdown_n5 down_n5_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {n5*vdd})
vdown_n4 down_n4_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {n4*vdd})
vdown_n3 down_n3_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {n3*vdd})
vdown_n2 down_n2_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {n2*vdd})
vdown_n1 down_n1_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {n1*vdd})
vdown_n0 down_n0_source 0 pwl(0 0 {t_set} 0 {t_set+tedge} {n0*vdd})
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

* DAC GATE LEVEL
* The driver gates swing from ground to VREF, as in the converter.
xgate_p6 vref vss down_p6_logic down_p6 dac_gate_buffer
xgate_p5 vref vss down_p5_logic down_p5 dac_gate_buffer
xgate_p4 vref vss down_p4_logic down_p4 dac_gate_buffer
xgate_p3 vref vss down_p3_logic down_p3 dac_gate_buffer
xgate_p2 vref vss down_p2_logic down_p2 dac_gate_buffer
xgate_p1 vref vss down_p1_logic down_p1 dac_gate_buffer
xgate_p0 vref vss down_p0_logic down_p0 dac_gate_buffer
xgate_n6 vref vss down_n6_logic down_n6 dac_gate_buffer
xgate_n5 vref vss down_n5_logic down_n5 dac_gate_buffer
xgate_n4 vref vss down_n4_logic down_n4 dac_gate_buffer
xgate_n3 vref vss down_n3_logic down_n3 dac_gate_buffer
xgate_n2 vref vss down_n2_logic down_n2 dac_gate_buffer
xgate_n1 vref vss down_n1_logic down_n1 dac_gate_buffer
xgate_n0 vref vss down_n0_logic down_n0 dac_gate_buffer
xgate_drive vref vss drive_phase drive dac_gate_buffer strength=4

* CONVERTER CORE
* Connected as in the converter: the N side takes the DOWN lines the other way round, and INP is TOPN.
xclock vdd vss clk cmp_en vss clk_out cmp_clk clock_buffer
xphase vdd_phase vss sample top top_b track track_b drive_phase drive_b phase_generator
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
* The wire estimates of the converter, and the control's flip-flop on DECISION.
xflop flop_q flop_qn clk_out decision vdd vdd vss sg13g2_dfrbp_1
cw_topp topp vss 30f
cw_topn topn vss 30f
cw_vx vx vss 20f
cw_cmp_clk cmp_clk vss 8f
cw_decision decision vss 6f
cw_clk_out clk_out vss 15f
cw_cmp_en cmp_en vss 5f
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

* The floating driver nodes need a path to ground for the operating point (see the note on the
* operating point of the two arrays). At sf, 1.08 V, -40 C no operating point was found with
* 1 Tohm, so the shunt is 0.1 Tohm, which moves a floating top plate by under 2 uV in 100 ns.
.option method=gear reltol=1e-4 rshunt=1e11
.save v(topp) v(topn) v(cmp_clk) v(decision) v(drive) v(drive_b) v(track)
+ v(xdacp.bottom_a6) v(xdacn.bottom_b6) v(vref_source) i(vreference) i(vsupply_phase)

.control
set failed = 0
set ratio = 0.9

* CASES
* Pattern lines, sum of DOWN_P units less DOWN_N units, residue at the plate (TOPN - TOPP).
* The input is placed from the ratio, then corrected once from a run without the comparator.
* Values that outlive a run are kept in variables, because each run makes a new plot.
foreach case 1 2 3 4 5 6
  if $case <= 2
    set name = zero
    set lines = ( p6 p5 p4 p3 p2 p1 p0 )
    set weight = 127
  end
  if $case = 3 or $case = 4
    set name = full
    set lines = ( n6 n5 n4 n3 n2 n1 n0 )
    set weight = -127
  end
  if $case >= 5
    set name = mid
    set lines = ( n6 p5 p4 p3 p2 p1 p0 )
    set weight = -1
  end
  set target = 1.5e-3
  set sign = pos
  if $case = 2 or $case = 4 or $case = 6
    set target = -1.5e-3
    set sign = neg
  end

  foreach line p6 p5 p4 p3 p2 p1 p0 n6 n5 n4 n3 n2 n1 n0
    alterparam $line = 0
  end
  foreach line $lines
    alterparam $line = 1
  end
  let input = $target/$ratio - $weight*lsb
  set input = "$&input"

  * PLACING THE RESIDUE
  alterparam clocked = 0
  alterparam difference = $input
  reset
  tran 20p 90n
  let plate = v(topn) - v(topp)
  let level_mid = 1e9
  let level_set = 1e9
  meas tran level_mid find plate at=75n
  meas tran level_set find plate at=87.5n
  if level_set > 1 or level_mid > 1
    echo kickback: $name $sign plate difference not measured
    quit 1
  end
  if abs($weight) > 10
    let ratio = (level_set - level_mid)/($weight*lsb)
    set ratio = "$&ratio"
  end
  let input = $input + ($target - level_set)/$ratio
  set input = "$&input"
  let miss_mv = (level_set - $target)*1000
  set miss = "$&miss_mv"

  * DECISIONS
  alterparam clocked = 1
  alterparam difference = $input
  reset
  tran 20p 175n
  let plate = v(topn) - v(topp)
  let right = 0
  let worst_against_mv = 0
  let worst_excursion_mv = 0
  let first_before_mv = 0
  let edge = 1
  while edge <= 4
    let t_edge = -1
    meas tran t_edge when v(cmp_clk)=$&half rise=$&edge
    if t_edge < 80n
      echo kickback: $name $sign comparator clock edge $&edge missing
      quit 1
    end
    let t_before = t_edge - 100p
    let t_window = t_edge + 0.5n
    let t_read = t_edge + 10n
    let before = 1e9
    let high = 1e9
    let low = 1e9
    let q = -1
    meas tran before find plate at=$&t_before
    meas tran high max plate from=$&t_edge to=$&t_window
    meas tran low min plate from=$&t_edge to=$&t_window
    meas tran q find v(decision) at=$&t_read
    if before > 1 or high > 1 or low > 1 or q < 0
      echo kickback: $name $sign edge $&edge not measured
      quit 1
    end
    let rise = (high - before)*1000
    let fall = (before - low)*1000
    let excursion_mv = rise
    if fall > rise
      let excursion_mv = -fall
    end
    let against_mv = fall
    if before < 0
      let against_mv = rise
    end
    if abs(excursion_mv) > abs(worst_excursion_mv)
      let worst_excursion_mv = excursion_mv
    end
    if against_mv > worst_against_mv
      let worst_against_mv = against_mv
    end
    if edge = 1
      let first_before_mv = before*1000
    end
    if (q > half) = (before > 0)
      let right = right + 1
    else
      echo kickback: $name $sign edge $&edge wrong decision at $&before V
    end
    let edge = edge + 1
  end
  if right < 4
    set failed = 1
  end

  * SETTLING
  * The 64-unit halves that the pattern moves, from their 10 to 90 % transition time.
  if $case = 1
    let bottom_p = v(xdacp.bottom_a6)
    let bottom_n = v(xdacn.bottom_b6)
    let top_level = 0.9*v(vref_source)[0]
    let low_level = 0.1*v(vref_source)[0]
    let t90 = -1
    let t10 = -1
    let r10 = -1
    let r90 = -1
    meas tran t90 when bottom_p=$&top_level fall=1 td=70n
    meas tran t10 when bottom_p=$&low_level fall=1 td=70n
    meas tran r10 when bottom_n=$&low_level rise=1 td=70n
    meas tran r90 when bottom_n=$&top_level rise=1 td=70n
    if t90 < 0 or t10 < 0 or r10 < 0 or r90 < 0
      echo kickback: settling not measured
      quit 1
    end
    let tau_fall_ns = (t10 - t90)/2.197*1e9
    let tau_rise_ns = (r90 - r10)/2.197*1e9
    echo settling tau_fall_ns = $&tau_fall_ns tau_rise_ns = $&tau_rise_ns
  end

  echo $name $sign ratio = $ratio miss_mv = $miss before_mv = $&first_before_mv excursion_mv = $&worst_excursion_mv against_mv = $&worst_against_mv right = $&right
end

* DRIVER CHARGE
* From the last run: VREF over the DOWN step and three decisions, the phase generator over sampling.
meas tran vref_charge integ i(vreference) from=75n to=175n
meas tran phase_charge integ i(vsupply_phase) from=45n to=75n
let vref_charge_fc = -vref_charge*1e15
let phase_charge_fc = -phase_charge*1e15
echo charge vref_charge_fc = $&vref_charge_fc phase_charge_fc = $&phase_charge_fc

if $failed = 1
  echo kickback: wrong decisions
  quit 1
end
quit 0
.endc
.end
