Caurel SNDR on transistors: one segment of a coherent 2.0 Vppd sine near Nyquist

* RECORD
* The record is 128 conversions of bin 63, split into 16 segments of 8 conversions. Each segment
* starts from reset with VX settled, as a conversion keeps no memory of the last, and its sine is
* advanced by the time of the segments before it, so that conversion j of segment s samples the
* sine where conversion 8 s + j of one unbroken record would. The make target sets segment.
.param segment=0
.param record=128 tone_bin=63 per_segment=8
.param tclk=25n tconv=250n
.param cm=0.6 vppd=2.0
.param tone={tone_bin/(record*tconv)}
.param advance_deg={360*tone_bin*segment*per_segment/record}
.csparam segment={segment}
.csparam per_segment={per_segment}

* SUPPLY
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1

.include ../converter_fixture.spice

* INPUT
* A sine with zero phase at time zero, as in the real-number model's bench, advanced per segment.
vinp vinp_source 0 sin({cm} {vppd/4} {tone} 0 0 {advance_deg})
vinn vinn_source 0 sin({cm} {-vppd/4} {tone} 0 0 {advance_deg})

* The first VALID comes near 400 ns and one every 250 ns after, so the eighth is near 2150 ns;
* the run stops 10 ns after it is read.
.tran 0.2n 2190n
.save v(vdd_source) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.control
run
let threshold = v(vdd_source)[0]/2
let k = 1
while k <= per_segment
  let tvalid = -1
  meas tran tvalid when v(valid)=$&threshold rise=$&k
  if tvalid < 0
    echo sndr_segment: VALID $&k not found
    quit 1
  end
  let tread = tvalid + 5n
  let code = 0
  foreach bit 7 6 5 4 3 2 1 0
    meas tran level find v(dout$bit) at=$&tread
    let code = 2*code + (level gt threshold)
    unlet level
  end
  let index = floor(segment*per_segment + k - 1 + 0.5)
  echo sample_$&index = $&code
  let k = k + 1
end
quit 0
.endc
.end
