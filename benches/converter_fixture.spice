.include ../spice/caurel.spice
.include ../spice/dac_array.spice
.include ../spice/sar_control.spice

* REFERENCE
vvref vref_source 0 {vref}
rvref vref_source vref 50

* CLOCK, RESET, POWER-DOWN
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p {tclk/2-200p} {tclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 110n 0 110.2n {vdd})
rrst rst_source rst_n 50
vpd pd_source 0 0
rpd pd_source pd 50

* INPUT SOURCE IMPEDANCE
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* CONVERTER
* The top plates float at the operating point, because d_cosim starts SAMPLE low. They start at
* VX (0.70 VREF), as a power-up reset longer than the VX divider's time constant leaves them.
.ic v(xadc.topp)={0.7*vref} v(xadc.topn)={0.7*vref}
xadc vdd 0 vref vinp vinn clk rst_n pd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid caurel

* OUTPUT LOADS
* The chip's logic takes DOUT and VALID into registers. Their supply branch has a current probe,
* so that benches can leave their current out of the macro's.
vloads vdd loads_vdd 0
xload7 dq7 dqn7 clk dout7 rst_n loads_vdd 0 sg13g2_dfrbp_1
xload0 dq0 dqn0 clk dout0 rst_n loads_vdd 0 sg13g2_dfrbp_1
xloadv dqv dqnv clk valid rst_n loads_vdd 0 sg13g2_dfrbp_1
cw_dout6 dout6 0 5f
cw_dout5 dout5 0 5f
cw_dout4 dout4 0 5f
cw_dout3 dout3 0 5f
cw_dout2 dout2 0 5f
cw_dout1 dout1 0 5f
