* Input switch conductance against channel length

* The transmission gate has Wp = 2 Wn. Every figure is per um of NMOS width.
* A second gate runs 20 mV below the corner supply, the trough of the supply ripple.
.param length=0.13u
.param vlow={vdd-0.02}

vsupply vdd 0 {vdd}
vsupply_low vdd_low 0 {vlow}
vin in 0 0.6

* CONDUCTANCE
vstep in step 1m
vsense_n step drain_n 0
vsense_p step drain_p 0
xn drain_n vdd in 0 sg13_lv_nmos w=1u l={length} ng=1
xp drain_p 0 in vdd sg13_lv_pmos w=2u l={length} ng=1

vsense_low step drain_low 0
xn_low drain_low vdd_low in 0 sg13_lv_nmos w=1u l={length} ng=1
xp_low drain_low 0 in vdd_low sg13_lv_pmos w=2u l={length} ng=1

* GATE CHARGE
* Both terminals of this gate sit at mid-rail while its gates swing from off to on.
vgate_n gate_n 0 pulse(0 {vdd} 1n 100p 100p 10n 20n)
vgate_p gate_p 0 pulse({vdd} 0 1n 100p 100p 10n 20n)
vmid mid 0 0.6
xn_gate mid gate_n mid 0 sg13_lv_nmos w=1u l={length} ng=1
xp_gate mid gate_p mid vdd sg13_lv_pmos w=2u l={length} ng=1

.option method=gear reltol=1e-4

.control
echo length_um  g_min_us  v_at_min  g_min_ripple_us  charge_fc
foreach length 0.13u 0.2u 0.25u 0.3u 0.35u 0.4u 0.5u 0.75u 1u 2u 5u 10u
  alterparam length=$length
  reset
  dc vin 0.1 1.1 0.01
  let g = (-i(vsense_n) - i(vsense_p)) / 1m
  let g_low = -i(vsense_low) / 1m
  let g_min = vecmin(g) * 1e6
  let g_min_low = vecmin(g_low) * 1e6
  let at_min = vecmin(g) eq g
  let v_min = vecmax(at_min * v(in))
  if g_min <= 0
    echo switch_sweep: no conductance at length $length
    quit 1
  end
  set g_min = $&g_min
  set v_min = $&v_min
  set g_min_low = $&g_min_low
  tran 10p 6n
  meas tran charge_n integ i(vgate_n) from=0.5n to=5n
  meas tran charge_p integ i(vgate_p) from=0.5n to=5n
  let charge = (abs(charge_n) + abs(charge_p)) * 1e15
  echo $length $g_min $v_min $g_min_low $&charge
end
quit 0
.endc
.end
