Conversion control smoke test: sar_control co-simulated with kit buffers, two known codes

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/spice/sar_control.spice
.option method=gear reltol=1e-4
.temp 27

* SUPPLY AND INPUTS
vsupply supply 0 {vdd}
rsupply supply vdd 1

vclk clk_source 0 pulse(0 {vdd} 5n 200p 200p 12.3n 25n)
rclk clk_source clk 50

* Reset released 3.4 cycles in, in the high phase, after four rising edges.
vrst rst_source 0 pwl(0 0 86n 0 86.2n {vdd})
rrst rst_source rst_n 50

vpd pd_source 0 0
rpd pd_source pd 50

* COMPARATOR STAND-IN
* The input is given in LSB at a code centre, 131 for the first conversion and
* 44 for the second, and changes in cycle 0 of the second conversion. The
* compare against the DOWN lines' level is latched on falling CLK edges as the
* comparator's S-R latch would be.
vcode code 0 pwl(0 131.5 420n 131.5 421n 44.5)
blevel level 0 v = 128
+ + 64*(v(down_n6)-v(down_p6))/{vdd} + 32*(v(down_n5)-v(down_p5))/{vdd}
+ + 16*(v(down_n4)-v(down_p4))/{vdd} + 8*(v(down_n3)-v(down_p3))/{vdd}
+ + 4*(v(down_n2)-v(down_p2))/{vdd} + 2*(v(down_n1)-v(down_p1))/{vdd}
+ + 1*(v(down_n0)-v(down_p0))/{vdd}
bcompare compare 0 v = {vdd}/2 * (1 + tanh(8*(v(code)-v(level))))
xclk_inv clk_b clk vdd 0 sg13g2_inv_1
xlatch decision decision_b clk_b compare vdd vdd 0 sg13g2_dfrbp_1

* CONTROL
xcontrol vdd 0 clk rst_n pd decision sample cmp_en
+ down_p6 down_p5 down_p4 down_p3 down_p2 down_p1 down_p0
+ down_n6 down_n5 down_n4 down_n3 down_n2 down_n1 down_n0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid sar_control

* LOADS
csample sample 0 50f
ccmp_en cmp_en 0 10f
cdown_p6 down_p6 0 20f
cdown_p5 down_p5 0 20f
cdown_p4 down_p4 0 20f
cdown_p3 down_p3 0 20f
cdown_p2 down_p2 0 20f
cdown_p1 down_p1 0 20f
cdown_p0 down_p0 0 20f
cdown_n6 down_n6 0 20f
cdown_n5 down_n5 0 20f
cdown_n4 down_n4 0 20f
cdown_n3 down_n3 0 20f
cdown_n2 down_n2 0 20f
cdown_n1 down_n1 0 20f
cdown_n0 down_n0 0 20f

.control
save clk rst_n decision sample cmp_en valid level
+ down_p6 down_p5 down_p4 down_p3 down_p2 down_p1 down_p0
+ down_n6 down_n5 down_n4 down_n3 down_n2 down_n1 down_n0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n 690n
rusage trantime

let vth = 0.6
let expected = vector(2)
let expected[0] = 131
let expected[1] = 44
let failures = 0
let k = 0
while k < 2
  let t_valid = -1
  let edge = k + 1
  meas tran t_valid when v(valid)=$&vth rise=$&edge
  if t_valid < 0
    echo "ERROR: VALID rise $&edge not found"
    let failures = failures + 1
  else
    let t_read = t_valid + 5n
    let code = 0
    let weight = 128
    foreach bit dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
      meas tran level_read find v($bit) at=$&t_read
      if level_read > vth
        let code = code + weight
      end
      let weight = weight / 2
    end
    echo "code = $&code"
    if code <> expected[k]
      echo "ERROR: expected code $&expected[$&k]"
      let failures = failures + 1
    end
  end
  let k = k + 1
end
if failures > 0
  quit 1
end
quit 0
.endc

.end
