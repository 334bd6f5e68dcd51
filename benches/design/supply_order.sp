* Supply order: VREF and the inputs up while VDD is held at 0 V or left unpowered, and the inputs up while VREF is off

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

.param reference_on=1 input_on=1 rail_source=1 rail_on=0 sample_on=0
.param vinp_level=1.1 vinn_level=0.1

* SUPPLIES
* VDD's source sits at 0 V but for the last case. A source resistance of 1 ohm holds the rail
* down, and 1 Mohm stands for a rail that nothing powers, whose level VREF and the inputs then set.
vsupply vdd_source 0 {rail_on*vdd}
rsupply vdd_source vdd {rail_source}
crail vdd 0 100p
vreference vref_source 0 pwl(0 0 20n {reference_on*vref})
rreference vref_source vref 50
vss vss 0 0

* INPUTS
* A full-scale input, with the upper side at 1.1 V.
vinp vinp_source 0 pwl(0 0 20n {input_on*vinp_level})
rinp vinp_source vinp 50
vinn vinn_source 0 pwl(0 0 20n {input_on*vinn_level})
rinn vinn_source vinn 50

* CONTROL LINES
* The control and its buffers sit on the same unpowered rail, so every control line is driven
* by a kit buffer on VDD from a low input. CLK stays low.
vlow low 0 0
* In the last case the control holds SAMPLE high, as in reset, so the input switches conduct.
vsample_level sample_level 0 {sample_on*rail_on*vdd}
xsample_driver sample sample_level vdd vss sg13g2_buf_4
xcmp_en_driver cmp_en low vdd vss sg13g2_buf_4
xpd_driver pd low vdd vss sg13g2_buf_4
xdown_p6 down_p6_logic low vdd vss sg13g2_buf_4
xdown_p5 down_p5_logic low vdd vss sg13g2_buf_4
xdown_p4 down_p4_logic low vdd vss sg13g2_buf_4
xdown_p3 down_p3_logic low vdd vss sg13g2_buf_4
xdown_p2 down_p2_logic low vdd vss sg13g2_buf_4
xdown_p1 down_p1_logic low vdd vss sg13g2_buf_4
xdown_p0 down_p0_logic low vdd vss sg13g2_buf_4
xdown_n6 down_n6_logic low vdd vss sg13g2_buf_4
xdown_n5 down_n5_logic low vdd vss sg13g2_buf_4
xdown_n4 down_n4_logic low vdd vss sg13g2_buf_4
xdown_n3 down_n3_logic low vdd vss sg13g2_buf_4
xdown_n2 down_n2_logic low vdd vss sg13g2_buf_4
xdown_n1 down_n1_logic low vdd vss sg13g2_buf_4
xdown_n0 down_n0_logic low vdd vss sg13g2_buf_4
rclk clk 0 50

* CONVERTER CORE
xclock vdd vss clk cmp_en pd clk_out cmp_clk clock_buffer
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
xcomparator vdd vss cmp_clk pd topn topp decision decision_b comparator
xflop flop_q flop_qn clk_out decision vdd vdd vss sg13g2_dfrbp_1

.option method=gear reltol=1e-4 rshunt=1e12
.save v(vdd) v(vref) i(vsupply) i(vreference) i(vinp) i(vinn)

.control
foreach case 1 2 3 4 5
  if $case = 1
    set name = reference_only
    alterparam reference_on = 1
    alterparam input_on = 0
    alterparam rail_source = 1
  end
  if $case = 2
    set name = inputs_only
    alterparam reference_on = 0
    alterparam input_on = 1
    alterparam rail_source = 1
  end
  if $case = 3
    set name = both_held
    alterparam reference_on = 1
    alterparam input_on = 1
    alterparam rail_source = 1
  end
  if $case = 4
    set name = both_unpowered
    alterparam reference_on = 1
    alterparam input_on = 1
    alterparam rail_source = 1meg
  end
  if $case = 5
    set name = reference_off
    alterparam reference_on = 0
    alterparam input_on = 1
    alterparam rail_source = 1
    alterparam rail_on = 1
    alterparam sample_on = 1
  end
  reset
  tran 0.2n 400n

  * Averages over the last 100 ns, once the rail capacitance has charged.
  let rail_v = -1
  meas tran rail_v avg v(vdd) from=300n to=400n
  meas tran reference_v avg v(vref) from=300n to=400n
  meas tran supply_current avg i(vsupply) from=300n to=400n
  meas tran reference_current avg i(vreference) from=300n to=400n
  meas tran input_current_p avg i(vinp) from=300n to=400n
  meas tran input_current_n avg i(vinn) from=300n to=400n
  if rail_v < -0.5
    echo supply_order: $name not measured
    quit 1
  end
  let into_rail_ua = supply_current*1e6
  let from_reference_ua = -reference_current*1e6
  let from_inputs_ua = -(input_current_p + input_current_n)*1e6
  echo $name rail_v = $&rail_v reference_v = $&reference_v into_rail_ua = $&into_rail_ua from_reference_ua = $&from_reference_ua from_inputs_ua = $&from_inputs_ua
end
quit 0
.endc
.end
