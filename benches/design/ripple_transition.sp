Caurel ripple on a code transition: the input placed on the transition that a first run finds

* CASE
* upper is the upper code of the transition under test: 128 for the one at mid-scale (127 to 128,
* ideally at 0 V) and 253 for the one near full scale (252 to 253, ideally at 125 LSB). The make
* target sets it, and signoff draws the mismatch sample.
.param upper=253
.param tclk=25n
.param lsb={2*vref/256}
.param cm=0.6
* The input's difference from the ideal transition, in LSB, and the ripple's amplitude; the
* control section moves both.
.param offset_lsb=0 ripple=0
.param difference={(upper - 128 + offset_lsb)*lsb}
.csparam upper={upper}
.csparam lsb={lsb}

* SUPPLY WITH RIPPLE
* 40 mVpp of 1.1 MHz in the ripple run, as in the ripple row; none in the first runs.
vvdd vdd_source 0 dc {vdd} sin({vdd} {ripple} 1.1meg)
rvdd vdd_source vdd 1

.include ../converter_fixture.spice

* INPUT
vinp vinp_source 0 {cm+difference/2}
vinn vinn_source 0 {cm-difference/2}

.save v(vdd_source) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.control
* TRANSITION
* The csparam upper carries a rounding error, so codes are compared with it less half a code.
* The first run is a bisection without ripple over the ideal transition plus and less 2 LSB, one
* conversion after reset a step. TOP first opens at 225 ns and VALID rises 200 ns later, so each
* step stops at 432 ns. Five steps leave a bracket of 1/8 LSB, and the input goes to its middle.
let low = -2
let high = 2
let step = 1
let below = 0
let above = 0
while step <= 5
  let middle = (low + high)/2
  alterparam offset_lsb = $&middle
  alterparam ripple = 0
  reset
  tran 0.2n 432n
  let threshold = v(vdd_source)[0]/2
  let tvalid = -1
  meas tran tvalid when v(valid)=$&threshold rise=1
  if tvalid < 0
    echo ripple_transition: no VALID in step $&step
    quit 1
  end
  let tread = tvalid + 5n
  let code = 0
  foreach bit 7 6 5 4 3 2 1 0
    meas tran level find v(dout$bit) at=$&tread
    let code = 2*code + (level gt threshold)
    unlet level
  end
  echo step_$&step offset_lsb = $&middle code = $&code
  if code gt (upper - 0.5)
    let high = middle
    let above = above + 1
  else
    let low = middle
    let below = below + 1
  end
  destroy all
  let step = step + 1
end
* A bracket that kept one end of the search found no transition within 2 LSB.
if (below eq 0) or (above eq 0)
  echo ripple_transition: the transition lies beyond 2 LSB of the ideal one
  quit 1
end
let placed = (low + high)/2
echo transition_lsb = $&placed

* RIPPLE RUN
* Twelve conversions, as in the ripple row: the twelfth VALID is near 3175 ns.
alterparam offset_lsb = $&placed
alterparam ripple = 20m
reset
tran 0.2n 3190n
let threshold = v(vdd_source)[0]/2
let smallest = 255
let largest = 0
let total = 0
let k = 1
while k <= 12
  let tvalid = -1
  meas tran tvalid when v(valid)=$&threshold rise=$&k
  if tvalid < 0
    echo ripple_transition: VALID $&k not found in the ripple run
    quit 1
  end
  let tread = tvalid + 5n
  let code = 0
  foreach bit 7 6 5 4 3 2 1 0
    meas tran level find v(dout$bit) at=$&tread
    let code = 2*code + (level gt threshold)
    unlet level
  end
  echo code_$&k = $&code
  let smallest = (code lt smallest)*code + (code ge smallest)*smallest
  let largest = (code gt largest)*code + (code le largest)*largest
  let total = total + code
  let k = k + 1
end
let spread = largest - smallest
let mean_code = total/12
echo spread_codes = $&spread
echo mean_code = $&mean_code
quit 0
.endc
.end
