Caurel wake-up: VX and the comparator common mode after power-up and after power-down

.param tclk=25n tconv=250n
.param lsb={2*vref/256}
.param cm=0.6
* Supplies and input ramp from zero, and reset is released 110 ns after they settle. PD is held
* for 1 us near the end of the run. Both releases fall between clock edges.
.param t_ramp=100n t_reset=210n
.param t_pd_on=7.21u t_pd_off=8.21u t_end=10.7u
.csparam supply={vdd}
.csparam tclk={tclk}
.csparam tconv={tconv}
.csparam t_reset={t_reset}
.csparam t_ramp={t_ramp}
.csparam t_pd_on={t_pd_on}
.csparam t_pd_off={t_pd_off}
.csparam t_end={t_end}

* SUPPLIES
vvdd vdd_source 0 pwl(0 0 {t_ramp} {vdd})
rvdd vdd_source vdd 1
vvref vref_source 0 pwl(0 0 {t_ramp} {vref})
rvref vref_source vref 50

* CLOCK, RESET, POWER-DOWN
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p {tclk/2-200p} {tclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {t_reset} 0 {t_reset+200p} {vdd})
rrst rst_source rst_n 50
vpd pd_source 0 pwl(0 0 {t_pd_on} 0 {t_pd_on+200p} {vdd} {t_pd_off} {vdd} {t_pd_off+200p} 0)
rpd pd_source pd 50

* INPUT
* Centre of code 128.
vinp vinp_source 0 pwl(0 0 {t_ramp} {cm+lsb/4})
vinn vinn_source 0 pwl(0 0 {t_ramp} {cm-lsb/4})
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* CONVERTER
* No initial condition: the top plates and VX start at ground with the supplies.
.include ../../spice/caurel.spice
.include ../../spice/dac_array.spice
.include ../../spice/sar_control.spice
xadc vdd 0 vref vinp vinn clk rst_n pd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid caurel

* OUTPUT LOADS
xload7 dq7 dqn7 clk dout7 rst_n vdd 0 sg13g2_dfrbp_1
xload0 dq0 dqn0 clk dout0 rst_n vdd 0 sg13g2_dfrbp_1
xloadv dqv dqnv clk valid rst_n vdd 0 sg13g2_dfrbp_1
cw_dout6 dout6 0 5f
cw_dout5 dout5 0 5f
cw_dout4 dout4 0 5f
cw_dout3 dout3 0 5f
cw_dout2 dout2 0 5f
cw_dout1 dout1 0 5f

.save v(xadc.vx) v(xadc.topp) v(xadc.topn) v(xadc.top) v(xadc.cmp_clk) v(valid)
+ v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.control
tran 50p $&t_end
let half = supply/2

* SCHEDULE
* TOP opens at the fifth clock edge after a release and every 250 ns after, and VALID rises
* 200 ns after each opening. The conversion cut by PD gives no VALID.
let first_open = (floor(t_reset/tclk) + 5)*tclk
let first_exit = (floor(t_pd_off/tclk) + 5)*tclk
let opens_power_up = floor((t_pd_on - first_open)/tconv) + 1
let opens_pd_exit = floor((t_end - 15n - first_exit)/tconv) + 1
let total = opens_power_up + opens_pd_exit
let times = vector(total)*0
let vx_values = vector(total)*0
let cm_values = vector(total)*0
let codes = vector(total)*0 - 1

* SAMPLING INSTANTS
* VX is read as TOP opens, the comparator common mode 0.1 ns before the first comparator clock
* edge after it, and the code at the VALID that ends the conversion.
let k = 0
while k < total
  let nominal = first_open + k*tconv
  if k >= opens_power_up
    let nominal = first_exit + (k - opens_power_up)*tconv
  end
  let t_window = nominal - 10n
  let t_open = -1
  meas tran t_open when v(xadc.top)=$&half fall=1 td=$&t_window
  if t_open < nominal - 5n or t_open > nominal + 5n
    echo "wakeup: TOP did not open near $&nominal s"
    quit 1
  end
  let t_edge = -1
  meas tran t_edge when v(xadc.cmp_clk)=$&half rise=1 td=$&t_open
  if t_edge < t_open or t_edge > t_open + 15n
    echo "wakeup: the comparator clock did not follow the opening at $&t_open s"
    quit 1
  end
  let t_before = t_edge - 0.1n
  let vx_open = -1
  let top_p = -1
  let top_n = -1
  meas tran vx_open find v(xadc.vx) at=$&t_open
  meas tran top_p find v(xadc.topp) at=$&t_before
  meas tran top_n find v(xadc.topn) at=$&t_before
  if vx_open < 0 or top_p < 0 or top_n < 0
    echo "wakeup: plates not read at $&t_open s"
    quit 1
  end
  let times[k] = t_open
  let vx_values[k] = vx_open
  let cm_values[k] = (top_p + top_n)/2

  let t_valid = t_open + 200n
  if t_valid < t_end - 10n and (k >= opens_power_up or t_valid < t_pd_on)
    let t_window = t_valid - 10n
    let t_rise = -1
    meas tran t_rise when v(valid)=$&half rise=1 td=$&t_window
    if t_rise < t_valid - 5n or t_rise > t_valid + 5n
      echo "wakeup: VALID did not rise near $&t_valid s"
      quit 1
    end
    let t_read = t_rise + 5n
    let code = 0
    foreach bit 7 6 5 4 3 2 1 0
      let level = -1
      meas tran level find v(dout$bit) at=$&t_read
      let code = 2*code + (level gt half)
    end
    let codes[k] = code
  end

  let t_us = t_open*1e6
  let vx_now = vx_open
  let cm_now = cm_values[k]
  let code_now = codes[k]
  echo instant $&k t_us $&t_us vx $&vx_now cm $&cm_now code $&code_now
  let k = k + 1
end

* SETTLING
* The final value is the mean of the last four instants of each part, which must agree within
* 1 mV. The settling time runs from the end of the supply ramp or of PD to the first instant
* from which every later one is within 5 mV of the final value.
foreach part 0 1
  set name = power_up
  let first = 0
  let last = opens_power_up - 1
  let start = t_ramp
  if $part = 1
    set name = pd_exit
    let first = opens_power_up
    let last = total - 1
    let start = t_pd_off
  end
  foreach signal vx cm
    let values = {$signal}_values
    let tail = values[last-3,last]
    let final = mean(tail)
    let spread_mv = (vecmax(tail) - vecmin(tail))*1000
    if spread_mv > 1
      echo "wakeup: $name $signal still moves by $&spread_mv mV over the last four instants"
      quit 1
    end
    let settled = first
    let j = first
    while j <= last
      if abs(values[j] - final) > 5m
        let settled = j + 1
      end
      let j = j + 1
    end
    if settled > last
      echo "wakeup: $name $signal never settles"
      quit 1
    end
    let settle_us = (times[settled] - start)*1e6
    let discarded = settled - first
    let first_error_mv = (values[first] - final)*1000
    echo {$name}_{$signal}_final_v = $&final
    echo {$name}_{$signal}_first_error_mv = $&first_error_mv
    echo {$name}_{$signal}_settle_us = $&settle_us
    echo {$name}_{$signal}_conversions = $&discarded
  end
end
quit 0
.endc
.end
