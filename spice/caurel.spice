* Caurel 8-bit 4 MS/s differential SAR ADC
.subckt caurel VDD VSS VREF VINP VINN CLK RST_N PD DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID

* CLOCK AND CONTROL
xclock VDD VSS CLK CMP_EN PD CLK_LOGIC CMP_CLK clock_buffer
* Current probe on the logic's supply branch, so benches can tell analog power from logic power.
vlogic VDD VDD_LOGIC 0
xcontrol VDD_LOGIC VSS CLK_LOGIC RST_N PD DECISION SAMPLE CMP_EN
+ DOWN_P6_LOGIC DOWN_P5_LOGIC DOWN_P4_LOGIC DOWN_P3_LOGIC DOWN_P2_LOGIC DOWN_P1_LOGIC DOWN_P0_LOGIC
+ DOWN_N6_LOGIC DOWN_N5_LOGIC DOWN_N4_LOGIC DOWN_N3_LOGIC DOWN_N2_LOGIC DOWN_N1_LOGIC DOWN_N0_LOGIC
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID sar_control

* SAMPLING PHASES
xphase VDD VSS SAMPLE TOP TOP_B TRACK TRACK_B DRIVE_LOGIC DRIVE_B phase_generator

* DAC GATE LEVEL
* The driver gates swing from ground to VREF on both rails, so VDD sets neither the pull-up nor
* the pull-down. Each buffer sits at its source (the control or the phase generator) and drives
* the route to both cell strips, so the wire loads stay on its output.
xgate_p6 VREF VSS DOWN_P6_LOGIC DOWN_P6 dac_gate_buffer strength=1
xgate_p5 VREF VSS DOWN_P5_LOGIC DOWN_P5 dac_gate_buffer strength=1
xgate_p4 VREF VSS DOWN_P4_LOGIC DOWN_P4 dac_gate_buffer strength=1
xgate_p3 VREF VSS DOWN_P3_LOGIC DOWN_P3 dac_gate_buffer strength=1
xgate_p2 VREF VSS DOWN_P2_LOGIC DOWN_P2 dac_gate_buffer strength=1
xgate_p1 VREF VSS DOWN_P1_LOGIC DOWN_P1 dac_gate_buffer strength=1
xgate_p0 VREF VSS DOWN_P0_LOGIC DOWN_P0 dac_gate_buffer strength=1
xgate_n6 VREF VSS DOWN_N6_LOGIC DOWN_N6 dac_gate_buffer strength=1
xgate_n5 VREF VSS DOWN_N5_LOGIC DOWN_N5 dac_gate_buffer strength=1
xgate_n4 VREF VSS DOWN_N4_LOGIC DOWN_N4 dac_gate_buffer strength=1
xgate_n3 VREF VSS DOWN_N3_LOGIC DOWN_N3 dac_gate_buffer strength=1
xgate_n2 VREF VSS DOWN_N2_LOGIC DOWN_N2 dac_gate_buffer strength=1
xgate_n1 VREF VSS DOWN_N1_LOGIC DOWN_N1 dac_gate_buffer strength=1
xgate_n0 VREF VSS DOWN_N0_LOGIC DOWN_N0 dac_gate_buffer strength=1
xgate_drive VREF VSS DRIVE_LOGIC DRIVE dac_gate_buffer strength=4

* REFERENCE
xvx VREF VSS VX vx_reference

* DAC ARRAYS
* The N side takes the DOWN lines the other way round: DOWN_P lowers TOPP and raises TOPN.
xdacp VDD VSS VREF VINP TOPP
+ DOWN_P6 DOWN_P5 DOWN_P4 DOWN_P3 DOWN_P2 DOWN_P1 DOWN_P0
+ DOWN_N6 DOWN_N5 DOWN_N4 DOWN_N3 DOWN_N2 DOWN_N1 DOWN_N0
+ TRACK TRACK_B DRIVE DRIVE_B dac_array
xdacn VDD VSS VREF VINN TOPN
+ DOWN_N6 DOWN_N5 DOWN_N4 DOWN_N3 DOWN_N2 DOWN_N1 DOWN_N0
+ DOWN_P6 DOWN_P5 DOWN_P4 DOWN_P3 DOWN_P2 DOWN_P1 DOWN_P0
+ TRACK TRACK_B DRIVE DRIVE_B dac_array
xtop VDD VSS VX TOPP TOPN TOP TOP_B top_switch

* COMPARATOR
* Sampling inverts the input, so INP is TOPN.
xcomparator VDD VSS CMP_CLK PD TOPN TOPP DECISION DECISION_B comparator

* WIRE LOADS
* Estimates from the macro floorplan note (section Routes and wire loads), up to the edge of the
* drawn comparator.
cw_topp TOPP VSS 25f
cw_topn TOPN VSS 25f
cw_vx VX VSS 22f
cw_cmp_clk CMP_CLK VSS 11f
cw_decision DECISION VSS 3f
cw_clk_logic CLK_LOGIC VSS 4f
cw_cmp_en CMP_EN VSS 5f
cw_sample SAMPLE VSS 5f
cw_top TOP VSS 18f
cw_top_b TOP_B VSS 18f
cw_track TRACK VSS 39f
cw_track_b TRACK_B VSS 39f
cw_drive DRIVE VSS 39f
cw_drive_b DRIVE_B VSS 39f
cw_down_p6 DOWN_P6 VSS 20f
cw_down_p5 DOWN_P5 VSS 20f
cw_down_p4 DOWN_P4 VSS 20f
cw_down_p3 DOWN_P3 VSS 20f
cw_down_p2 DOWN_P2 VSS 20f
cw_down_p1 DOWN_P1 VSS 20f
cw_down_p0 DOWN_P0 VSS 20f
cw_down_n6 DOWN_N6 VSS 20f
cw_down_n5 DOWN_N5 VSS 20f
cw_down_n4 DOWN_N4 VSS 20f
cw_down_n3 DOWN_N3 VSS 20f
cw_down_n2 DOWN_N2 VSS 20f
cw_down_n1 DOWN_N1 VSS 20f
cw_down_n0 DOWN_N0 VSS 20f
cw_vinp VINP VSS 18f
cw_vinn VINN VSS 18f
.ends caurel
