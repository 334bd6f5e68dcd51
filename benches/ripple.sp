Caurel ripple: mid-scale input with 40 mVpp of 1.1 MHz on VDD

.param tclk=25n
.param lsb={2*vref/256}
.param cm=0.6

* SUPPLY WITH RIPPLE
vvdd vdd_source 0 dc {vdd} sin({vdd} 20m 1.1meg)
rvdd vdd_source vdd 1

.include converter_fixture.spice

* INPUT
* Centre of code 128.
vinp vinp_source 0 {cm+lsb/4}
vinn vinn_source 0 {cm-lsb/4}

* The run stops 10 ns after the last code is read.
.tran 0.2n 3190n
.save v(vdd_source) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.control
run
let threshold = v(vdd_source)[0]/2
let k = 1
while k <= 12
  meas tran tvalid when v(valid)=$&threshold rise=$&k
  let tread = tvalid + 5n
  let code = 0
  foreach bit 7 6 5 4 3 2 1 0
    meas tran level find v(dout$bit) at=$&tread
    let code = 2*code + (level gt threshold)
    unlet level
  end
  echo code_$&k = $&code
  unlet tvalid
  let k = k + 1
end
.endc
.end
