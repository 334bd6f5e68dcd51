Caurel convert: eight DC inputs at code centres, whole converter on transistors

* CODES UNDER TEST
* Each mid-scale code follows a code near an end, so the input switches must slew a full half.
.param code0=2 code1=131 code2=253 code3=112 code4=4 code5=200 code6=251 code7=56
.param lsb={2*vref/256}
.param cm=0.6
.param tclk=25n tconv=250n
* Inputs change 120 ns after each sampling instant, well inside the next track phase.
.param tstep=320n tedge=1n

* SUPPLY
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1

.include converter_fixture.spice

* DIFFERENTIAL INPUT
.param d0={(code0-127.5)*lsb/2} d1={(code1-127.5)*lsb/2} d2={(code2-127.5)*lsb/2} d3={(code3-127.5)*lsb/2}
.param d4={(code4-127.5)*lsb/2} d5={(code5-127.5)*lsb/2} d6={(code6-127.5)*lsb/2} d7={(code7-127.5)*lsb/2}
vinp vinp_source 0 pwl(0 {cm+d0}
+ {tstep} {cm+d0} {tstep+tedge} {cm+d1}
+ {tstep+tconv} {cm+d1} {tstep+tconv+tedge} {cm+d2}
+ {tstep+2*tconv} {cm+d2} {tstep+2*tconv+tedge} {cm+d3}
+ {tstep+3*tconv} {cm+d3} {tstep+3*tconv+tedge} {cm+d4}
+ {tstep+4*tconv} {cm+d4} {tstep+4*tconv+tedge} {cm+d5}
+ {tstep+5*tconv} {cm+d5} {tstep+5*tconv+tedge} {cm+d6}
+ {tstep+6*tconv} {cm+d6} {tstep+6*tconv+tedge} {cm+d7})
vinn vinn_source 0 pwl(0 {cm-d0}
+ {tstep} {cm-d0} {tstep+tedge} {cm-d1}
+ {tstep+tconv} {cm-d1} {tstep+tconv+tedge} {cm-d2}
+ {tstep+2*tconv} {cm-d2} {tstep+2*tconv+tedge} {cm-d3}
+ {tstep+3*tconv} {cm-d3} {tstep+3*tconv+tedge} {cm-d4}
+ {tstep+4*tconv} {cm-d4} {tstep+4*tconv+tedge} {cm-d5}
+ {tstep+5*tconv} {cm-d5} {tstep+5*tconv+tedge} {cm-d6}
+ {tstep+6*tconv} {cm-d6} {tstep+6*tconv+tedge} {cm-d7})

* The run stops 10 ns after the last code is read.
.tran 0.2n 2190n
.save v(vdd) v(vref_source) v(vinp_source) v(vinn_source) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vvdd) i(vvref) i(v.xadc.vlogic) i(vloads)
+ v(xadc.cmp_clk) v(xadc.topp) v(xadc.topn) v(xadc.track) v(xadc.track_b) v(xadc.drive) v(xadc.drive_b)

.control
run
let threshold = v(vdd)[0]/2
let lsb = 2*v(vref_source)[0]/256
let k = 0
while k < 8
  let edge = k + 1
  meas tran tvalid when v(valid)=$&threshold rise=$&edge

  * ideal code of the input held at this conversion's sampling instant, 200 ns before VALID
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

* POWER
* Four whole conversions in the middle of the run; the logic branch and the output loads are left out.
meas tran ivdd avg i(vvdd) from=1000n to=2000n
meas tran ilogic avg i(v.xadc.vlogic) from=1000n to=2000n
meas tran iloads avg i(vloads) from=1000n to=2000n
meas tran ivref avg i(vvref) from=1000n to=2000n
let power_mw = ((-ivdd - ilogic - iloads) * v(vdd)[0] - ivref * v(vref_source)[0]) * 1e3
echo power_mw = $&power_mw

* OPERATING POINTS
* Each counted conversion is read from 15 ns before its sampling instant to its VALID. The common
* mode is read at every comparator clock edge, and the phase crossings are printed in ps from the
* start of that window, since echo keeps only six digits.
* Off and on are taken conservatively: the input switches are off once TRACK is below 10 % of VDD
* and TRACK_B above 90 %, and a driver is on once DRIVE is above 10 % of VDD or DRIVE_B below VREF
* less 10 % of VDD.
let supply = v(vdd)[0]
let track_off_level = 0.1*supply
let track_b_off_level = 0.9*supply
let drive_on_level = 0.1*supply
let drive_b_on_level = v(vref_source)[0] - 0.1*supply
let clock = v(xadc.cmp_clk)
let last = length(clock) - 1
let before_last = last - 1
let clock_rose = (clock[1,$&last] gt threshold) and (clock[0,$&before_last] le threshold)
let clock_times = time[1,$&last]
let k = 0
while k < 8
  let edge = k + 1
  meas tran window_end when v(valid)=$&threshold rise=$&edge
  let window_start = window_end - 215n

  let inside = clock_rose and (clock_times gt window_start) and (clock_times lt window_end)
  let edges = floor(mean(inside)*length(inside) + 0.5)
  echo edges_$&k = $&edges
  let j = 1
  while j <= edges
    meas tran decision_edge when v(xadc.cmp_clk)=$&threshold rise=$&j td=$&window_start
    meas tran plate_p find v(xadc.topp) at=$&decision_edge
    meas tran plate_n find v(xadc.topn) at=$&decision_edge
    let common = (plate_p + plate_n)/2
    echo cm_{$&k}_$&j = $&common
    unlet decision_edge plate_p plate_n
    let j = j + 1
  end

  meas tran track_off when v(xadc.track)=$&track_off_level fall=1 td=$&window_start
  meas tran track_b_off when v(xadc.track_b)=$&track_b_off_level rise=1 td=$&window_start
  meas tran drive_on when v(xadc.drive)=$&drive_on_level rise=1 td=$&window_start
  meas tran drive_b_on when v(xadc.drive_b)=$&drive_b_on_level fall=1 td=$&window_start
  let track_off_ps = (track_off - window_start)*1e12
  let track_b_off_ps = (track_b_off - window_start)*1e12
  let drive_on_ps = (drive_on - window_start)*1e12
  let drive_b_on_ps = (drive_b_on - window_start)*1e12
  echo track_off_$&k = $&track_off_ps track_b_off_$&k = $&track_b_off_ps
  echo drive_on_$&k = $&drive_on_ps drive_b_on_$&k = $&drive_b_on_ps

  * Tracking restarts at this VALID, so the drivers must let go of the bottom plates before the
  * input switches close again: off once DRIVE is below 10 % of VDD and DRIVE_B above 90 %, and
  * the switches on once TRACK is above 10 % of VDD or TRACK_B below 90 %.
  let release_start = window_end - 1n
  meas tran drive_off when v(xadc.drive)=$&drive_on_level fall=1 td=$&release_start
  meas tran drive_b_off when v(xadc.drive_b)=$&track_b_off_level rise=1 td=$&release_start
  meas tran track_on when v(xadc.track)=$&track_off_level rise=1 td=$&release_start
  meas tran track_b_on when v(xadc.track_b)=$&track_b_off_level fall=1 td=$&release_start
  let drive_off_ps = (drive_off - release_start)*1e12
  let drive_b_off_ps = (drive_b_off - release_start)*1e12
  let track_on_ps = (track_on - release_start)*1e12
  let track_b_on_ps = (track_b_on - release_start)*1e12
  echo drive_off_$&k = $&drive_off_ps drive_b_off_$&k = $&drive_b_off_ps
  echo track_on_$&k = $&track_on_ps track_b_on_$&k = $&track_b_on_ps
  unlet window_end track_off track_b_off drive_on drive_b_on drive_off drive_b_off track_on track_b_on
  let k = k + 1
end
.endc
.end
