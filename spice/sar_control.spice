.subckt sar_control VDD VSS CLK RST_N PD DECISION SAMPLE CMP_EN
+ DOWN_P6 DOWN_P5 DOWN_P4 DOWN_P3 DOWN_P2 DOWN_P1 DOWN_P0
+ DOWN_N6 DOWN_N5 DOWN_N4 DOWN_N3 DOWN_N2 DOWN_N1 DOWN_N0
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID

* LOGIC INPUT ON DECISION
* The comparator's S-R latch sees the gate load of a real flip-flop data input.
xdecision_load decision_q decision_qn CLK DECISION VDD VDD VSS sg13g2_dfrbp_1

* INPUT BRIDGES
abridge_in [CLK RST_N PD DECISION] [clk_d rst_n_d pd_d decision_d] sar_control_in
.model sar_control_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* CONTROL
* The first node of each list is the highest bit of the vector in sar_cosim.
acontrol [clk_d rst_n_d pd_d decision_d]
+ [sample_d cmp_en_d
+  down_p6_d down_p5_d down_p4_d down_p3_d down_p2_d down_p1_d down_p0_d
+  down_n6_d down_n5_d down_n4_d down_n3_d down_n2_d down_n1_d down_n0_d
+  dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d valid_d] sar_control_cosim
.model sar_control_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=100p

* OUTPUT BRIDGES
abridge_out
+ [sample_d cmp_en_d
+  down_p6_d down_p5_d down_p4_d down_p3_d down_p2_d down_p1_d down_p0_d
+  down_n6_d down_n5_d down_n4_d down_n3_d down_n2_d down_n1_d down_n0_d
+  dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d valid_d]
+ [sample_a cmp_en_a
+  down_p6_a down_p5_a down_p4_a down_p3_a down_p2_a down_p1_a down_p0_a
+  down_n6_a down_n5_a down_n4_a down_n3_a down_n2_a down_n1_a down_n0_a
+  dout7_a dout6_a dout5_a dout4_a dout3_a dout2_a dout1_a dout0_a valid_a] sar_control_out
.model sar_control_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xbuf_sample SAMPLE sample_a VDD VSS sg13g2_buf_4
xbuf_cmp_en CMP_EN cmp_en_a VDD VSS sg13g2_buf_1

xbuf_down_p6 DOWN_P6 down_p6_a VDD VSS sg13g2_buf_4
xbuf_down_p5 DOWN_P5 down_p5_a VDD VSS sg13g2_buf_4
xbuf_down_p4 DOWN_P4 down_p4_a VDD VSS sg13g2_buf_4
xbuf_down_p3 DOWN_P3 down_p3_a VDD VSS sg13g2_buf_4
xbuf_down_p2 DOWN_P2 down_p2_a VDD VSS sg13g2_buf_4
xbuf_down_p1 DOWN_P1 down_p1_a VDD VSS sg13g2_buf_4
xbuf_down_p0 DOWN_P0 down_p0_a VDD VSS sg13g2_buf_4

xbuf_down_n6 DOWN_N6 down_n6_a VDD VSS sg13g2_buf_4
xbuf_down_n5 DOWN_N5 down_n5_a VDD VSS sg13g2_buf_4
xbuf_down_n4 DOWN_N4 down_n4_a VDD VSS sg13g2_buf_4
xbuf_down_n3 DOWN_N3 down_n3_a VDD VSS sg13g2_buf_4
xbuf_down_n2 DOWN_N2 down_n2_a VDD VSS sg13g2_buf_4
xbuf_down_n1 DOWN_N1 down_n1_a VDD VSS sg13g2_buf_4
xbuf_down_n0 DOWN_N0 down_n0_a VDD VSS sg13g2_buf_4

xbuf_dout7 DOUT7 dout7_a VDD VSS sg13g2_buf_1
xbuf_dout6 DOUT6 dout6_a VDD VSS sg13g2_buf_1
xbuf_dout5 DOUT5 dout5_a VDD VSS sg13g2_buf_1
xbuf_dout4 DOUT4 dout4_a VDD VSS sg13g2_buf_1
xbuf_dout3 DOUT3 dout3_a VDD VSS sg13g2_buf_1
xbuf_dout2 DOUT2 dout2_a VDD VSS sg13g2_buf_1
xbuf_dout1 DOUT1 dout1_a VDD VSS sg13g2_buf_1
xbuf_dout0 DOUT0 dout0_a VDD VSS sg13g2_buf_1
xbuf_valid VALID valid_a VDD VSS sg13g2_buf_1
.ends sar_control
