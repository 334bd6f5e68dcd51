Caurel model block run: track error of the whole sampling network at the test frequency

* stimulus.spice holds the sine's parameters, SAMPLE and the DOWN lines, written with the
* sampling instants and the DAC states that the fit expects.
.include stimulus.spice
.include wire_loads.spice
.param cm=0.6

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreference vref_source 0 {vref}
rreference vref_source vref 50
vss vss 0 0

* INPUTS
vinp vinp_source 0 dc {cm} sin({cm} {amplitude/2} {frequency} 0 0 {phase})
rinp vinp_source vinp 50
vinn vinn_source 0 dc {cm} sin({cm} {-amplitude/2} {frequency} 0 0 {phase})
rinn vinn_source vinn 50

* CONTROL LINES
* The sources of stimulus.spice feed kit buffers, as the control's outputs do.
rsample sample_source sample_in 50
xsample_driver sample sample_in vdd vss sg13g2_buf_4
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

* SAMPLING NETWORK
* Connected as in the converter: the N side takes the DOWN lines the other way round, and INP is TOPN.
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
* The comparator is not clocked, so it loads the plates in reset as between decisions.
xcomparator vdd vss vss vss topn topp decision decision_b comparator

* LOADS
* wire_loads.spice holds the converter's wire estimates on these nets. The control's flip-flop
* loads DECISION.
xflop flop_q flop_qn vss decision vdd vdd vss sg13g2_dfrbp_1

.tran 0.5n {tstop}
.save v(sample) v(topp) v(topn) v(vref) v(vdd)

.control
run
let half = v(vdd)[0]/2
let plates = v(topn) - v(topp)
let frame = 0
while frame < frames
  let edge = frame + 1
  let sample_time = -1
  meas tran sample_time when v(sample)=$&half fall=$&edge
  if sample_time < 0
    echo "track: SAMPLE fall $&edge missing"
    quit 1
  end
  let start_time = sample_time + 10.5n
  let pattern_time = sample_time + 23.5n
  let start = 1e9
  let pattern = 1e9
  let reference = -1
  meas tran start find plates at=$&start_time
  meas tran pattern find plates at=$&pattern_time
  meas tran reference find v(vref) at=$&pattern_time
  if start > 1e8 or pattern > 1e8 or reference < 0
    echo "track: plates not read after SAMPLE fall $&edge"
    quit 1
  end
  let sample_ns_$&frame = sample_time*1e9
  let start_v_$&frame = start
  let pattern_v_$&frame = pattern
  let vref_v_$&frame = reference
  print sample_ns_$&frame start_v_$&frame pattern_v_$&frame vref_v_$&frame
  let frame = frame + 1
end
.endc

.end
