Caurel model block run: DAC unit capacitance and the other load on a top plate

.param vx=0.70 cm=0.61 step=20m tedge=200p

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vss vss 0 0

* UNIT
* The bottom plate steps from ground to VREF while the top is held at VX.
vunit_top unit_top_source 0 {vx}
runit_top unit_top_source unit_top 50
vunit_bottom unit_bottom_source 0 pwl(0 0 2n 0 {2n+tedge} {vref})
runit_bottom unit_bottom_source unit_bottom 50
xunit unit_top unit_bottom dac_unit

* TOP PLATES
* The plates step apart around the conversion common mode, with the top switch open and the
* comparator in reset. A step in antiphase counts the capacitance between the plates twice, as
* a differential residue does.
vtopp topp_source 0 pwl(0 {cm} 2n {cm} {2n+tedge} {cm+step/2})
vtopn topn_source 0 pwl(0 {cm} 2n {cm} {2n+tedge} {cm-step/2})
rtopp topp_source topp 50
rtopn topn_source topn 50
vvx vx_source 0 {vx}
rvx vx_source vx 50
xtop vdd vss vx topp topn vss vdd top_switch
xcomparator vdd vss vss vss topn topp decision decision_b comparator

* LOGIC LOAD
xflop flop_q flop_qn vss decision vdd vdd vss sg13g2_dfrbp_1

.tran 10p 8n
.save v(unit_top) v(unit_bottom) v(topp) v(topn) i(vunit_bottom) i(vtopp) i(vtopn)

.control
run

* Charge from each source over the step, against the step across the capacitance it feeds.
foreach name unit_bottom topp topn
  let before = 1e9
  let after = 1e9
  let charge = 1e9
  meas tran before find v($name) at=1.9n
  meas tran after find v($name) at=7.9n
  meas tran charge integ i(v$name) from=1n to=7.9n
  if before > 1e8 or after > 1e8 or charge > 1e8
    echo "dac: $name was not measured"
    quit 1
  end
  let swing_$name = after - before
  let charge_$name = -charge
end
meas tran unit_top_before find v(unit_top) at=1.9n
meas tran unit_top_after find v(unit_top) at=7.9n
let unit_ff = charge_unit_bottom/(swing_unit_bottom - (unit_top_after - unit_top_before))*1e15
let plate_p_ff = charge_topp/swing_topp*1e15
let plate_n_ff = charge_topn/swing_topn*1e15
print unit_ff plate_p_ff plate_n_ff
.endc

.end
