Caurel recovery: inputs 10 % beyond each end of the range, then power-down, whole converter on transistors

.param lsb={2*vref/256}
.param cm=0.6
.param tclk=25n
* Over-range inputs are plus and minus 1.1 V differential. The mid-scale code is odd, so the
* last decision before power-down leaves DECISION high.
.param over=0.55
.param code_mid=129 code_wake=124
.param d_mid={(code_mid-127.5)*lsb/2} d_wake={(code_wake-127.5)*lsb/2}
* Inputs change 95 ns after each sampling instant (225 ns and 475 ns), and once more early in
* power-down, so that the first code after release comes from a new input.
.param tstep=320n tconv=250n tedge=1n t_wake_input=950n

* SUPPLY
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1

.include converter_fixture.spice

* DIFFERENTIAL INPUT
vinp vinp_source 0 pwl(0 {cm+over}
+ {tstep} {cm+over} {tstep+tedge} {cm-over}
+ {tstep+tconv} {cm-over} {tstep+tconv+tedge} {cm+d_mid}
+ {t_wake_input} {cm+d_mid} {t_wake_input+tedge} {cm+d_wake})
vinn vinn_source 0 pwl(0 {cm-over}
+ {tstep} {cm-over} {tstep+tedge} {cm+over}
+ {tstep+tconv} {cm+over} {tstep+tconv+tedge} {cm-d_mid}
+ {t_wake_input} {cm-d_mid} {t_wake_input+tedge} {cm-d_wake})

* CLOCK BUFFER COPY
* A copy of the macro's clock buffer in power-down, with CMP_EN low as the control holds it and
* the converter's loads, gives the buffer's share of the power-down current.
vclock_copy clock_copy_source 0 {vdd}
rclock_copy clock_copy_source clock_copy_vdd 1
xclock_copy clock_copy_vdd 0 clk 0 pd clock_copy_out clock_copy_cmp clock_buffer
cw_clock_copy_out clock_copy_out 0 4f
cw_clock_copy_cmp clock_copy_cmp 0 11f
* The flip-flop that loads the copy's output has a supply of its own, which is not read.
vsink sink_source 0 {vdd}
rsink sink_source sink_vdd 1
xclock_copy_load sink_q sink_qn clock_copy_out 0 rst_n sink_vdd 0 sg13g2_dfrbp_1

.tran 0.2n 1410n
.save v(vdd) v(vref_source) v(vinp_source) v(vinn_source) v(valid) v(pd) v(xadc.decision)
+ v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ i(vvdd) i(vvref) i(v.xadc.vlogic) i(vloads) i(vclock_copy)

.control
* POWER-DOWN
* The fixture holds PD low, so its source is given the pulse here: asserted 15 ns after the third
* VALID, once that code is read, and released between clock edges six cycles later.
let supply = @vvdd[dc]
let pd_on = 940n
let pd_off = 1090n
let pd_on_end = pd_on + 200p
let pd_off_end = pd_off + 200p
alter @vpd[pwl] = [ 0 0 $&pd_on 0 $&pd_on_end $&supply $&pd_off $&supply $&pd_off_end 0 ]
run

let threshold = v(vdd)[0]/2
let lsb = 2*v(vref_source)[0]/256
echo supply = $&supply

* VALID COUNT
* Three conversions before power-down and the first after release; a VALID for the conversion
* that PD cut would make five.
let valid_wave = v(valid)
let last = length(valid_wave) - 1
let before_last = last - 1
let valid_rose = (valid_wave[1,$&last] gt threshold) and (valid_wave[0,$&before_last] le threshold)
let valids = floor(mean(valid_rose)*length(valid_rose) + 0.5)
echo valids = $&valids

* CODES
let k = 1
while k <= 4
  meas tran tvalid when v(valid)=$&threshold rise=$&k
  let tsample = tvalid - 210n
  meas tran input_p find v(vinp_source) at=$&tsample
  meas tran input_n find v(vinn_source) at=$&tsample
  let ideal = floor((input_p - input_n)/lsb + 128)
  let tread = tvalid + 5n
  let code = 0
  foreach bit 7 6 5 4 3 2 1 0
    meas tran level find v(dout$bit) at=$&tread
    let code = 2*code + (level gt threshold)
    unlet level
  end
  echo code_$&k = $&code ideal_$&k = $&ideal
  unlet tvalid input_p input_n
  let k = k + 1
end

* LATCH RESET
let before_pd = pd_on - 1n
let end_pd = pd_off - 0.5n
meas tran decision_before_pd find v(xadc.decision) at=$&before_pd
meas tran decision_end_pd find v(xadc.decision) at=$&end_pd

* POWER-DOWN CURRENT
* Four clock periods, from 48 ns after PD, once tracking has settled.
let average_from = pd_on + 48n
let average_to = average_from + 100n
meas tran supply_pd avg i(vvdd) from=$&average_from to=$&average_to
meas tran logic_pd avg i(v.xadc.vlogic) from=$&average_from to=$&average_to
meas tran reference_pd avg i(vvref) from=$&average_from to=$&average_to
meas tran loads_pd avg i(vloads) from=$&average_from to=$&average_to
meas tran clock_copy_pd avg i(vclock_copy) from=$&average_from to=$&average_to
.endc
.end
