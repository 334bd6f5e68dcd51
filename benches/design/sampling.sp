* Sampling network at one corner: track settling, phase timing, VX, top-plate track error and gate drive

.include build/netlist/dac_unit.spice
.include build/netlist/dac_cell.spice
.include build/netlist/dac_cell_ground.spice
.include build/netlist/dac_gate_buffer.spice
.include build/netlist/top_switch.spice
.include build/netlist/phase_generator.spice
.include build/netlist/vx_reference.spice
.include spice/dac_array.spice
.include sg13g2_stdcell.spice

.param lsb={2*vref/256}
.param vin=0.6 amplitude=0 frequency=2meg
.param down_p=1 down_n=0
.param t_fall=80n
.csparam half={vdd/2}
.csparam lsb={2*vref/256}
.csparam vdd={vdd}
.csparam half_reference={vref/2}
.csparam reference={vref}
.csparam frequency={frequency}

* SUPPLIES
* The phase generator has its own supply so that its charge per conversion can be read.
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vsupply_phase vdd_phase_source 0 {vdd}
rsupply_phase vdd_phase_source vdd_phase 1
vreference vref_source 0 {vref}
rreference vref_source vref 50

* INPUTS
vinp vinp_source 0 dc {vin} sin({vin} {amplitude} {frequency})
rinp vinp_source vinp 50
vinn vinn_source 0 dc {vin} sin({vin} {-amplitude} {frequency})
rinn vinn_source vinn 50

* SAMPLE and DOWN lines
* The network starts in track mode, because floating top plates have no operating point.
vsample sample_source 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 30n 0 30.2n {vdd} {t_fall} {vdd} {t_fall+200p} 0)
rsample sample_source sample_in 50
xsample_buffer sample sample_in vdd vss sg13g2_buf_4
vss vss 0 0
vdown_p down_p_source 0 {down_p*vdd}
rdown_p down_p_source down_p_logic 50
vdown_n down_n_source 0 {down_n*vdd}
rdown_n down_n_source down_n_logic 50

* DAC GATE LEVEL
* The DRIVE buffer's supply current is read through vgate_meter and counted with the phases.
xgate_p vref vss down_p_logic down_p dac_gate_buffer
xgate_n vref vss down_n_logic down_n dac_gate_buffer
vgate_meter vref vref_gate 0
xgate_drive vref_gate vss drive_phase drive dac_gate_buffer strength=4

* DUT
xphase vdd_phase vss sample top top_b track track_b drive_phase drive_b phase_generator
xtop vdd vss vx topp topn top top_b top_switch
xvx vref vss vx vx_reference
xside_p vdd vss vref vinp topp down_p vss vss vss vss vss vss
+ down_n vss vss vss vss vss vss track track_b drive drive_b dac_array
xside_n vdd vss vref vinn topn down_n vss vss vss vss vss vss
+ down_p vss vss vss vss vss vss track track_b drive drive_b dac_array

* LOADS
* Comparator inputs and wiring on the top plates, to be replaced by the whole converter's estimates.
ctop_p topp vss 20f
ctop_n topn vss 20f

* The operating point of both arrays together needs a path from every node to ground: 1 Tohm
* loads nothing here, and KLU, which also finds it, crawls at slow_cold.
.option method=gear reltol=1e-4 rshunt=1e12
.save v(vinp) v(vinn) v(topp) v(topn) v(vx) v(sample) v(top) v(top_b) v(track) v(track_b)
+ v(drive) v(drive_b) v(xside_p.bottom_a6) v(xside_n.bottom_a6) v(xside_p.bottom_b6)
+ v(xside_n.bottom_b6) i(vsupply_phase) i(vgate_meter)

.control

* TRACK SETTLING
* SAMPLE falls at 10 ns and the drivers set the halves from DOWN: DOWN_P6 takes the P halves of 64 units
* to ground and the N halves to VREF, DOWN_N6 the reverse. Tracking starts again at 30 ns.
echo pattern vin start_p_a6 start_n_a6 error_2ns_p_lsb error_2ns_n_lsb error_p_a6_lsb error_p_b6_lsb error_n_a6_lsb error_n_b6_lsb top_diff_mv
foreach pattern 1 0
  foreach input 0.5 0.6 0.7
    alterparam down_p = $pattern
    let other = 1 - $pattern
    alterparam down_n = $&other
    alterparam vin = $input
    reset
    tran 20p 100n
    meas tran t_track when v(track)=$&half rise=1 td=20n
    if t_track < 30e-9
      echo sampling: TRACK never rose
      quit 1
    end
    let t_sample = t_track + 40n
    let t_early = t_track + 2n
    meas tran start_p find v(xside_p.bottom_a6) at=$&t_track
    meas tran start_n find v(xside_n.bottom_a6) at=$&t_track
    meas tran early_p find v(xside_p.bottom_a6) at=$&t_early
    meas tran early_n find v(xside_n.bottom_a6) at=$&t_early
    let error_early_p = (early_p - $input) / lsb
    let error_early_n = (early_n - $input) / lsb
    meas tran bottom_p_a find v(xside_p.bottom_a6) at=$&t_sample
    meas tran bottom_p_b find v(xside_p.bottom_b6) at=$&t_sample
    meas tran bottom_n_a find v(xside_n.bottom_a6) at=$&t_sample
    meas tran bottom_n_b find v(xside_n.bottom_b6) at=$&t_sample
    meas tran top_p find v(topp) at=$&t_sample
    meas tran top_n find v(topn) at=$&t_sample
    let error_pa = (bottom_p_a - $input) / lsb
    let error_pb = (bottom_p_b - $input) / lsb
    let error_na = (bottom_n_a - $input) / lsb
    let error_nb = (bottom_n_b - $input) / lsb
    let top_diff = (top_p - top_n) * 1000
    echo $pattern $input $&start_p $&start_n $&error_early_p $&error_early_n $&error_pa $&error_pb $&error_na $&error_nb $&top_diff
  end
end

* PHASE TIMING AND VX
* The last run (pattern 0, 0.7 V) gives the edges around the rise at 30 ns and the fall at 80 ns.
meas tran drive_fall when v(drive)=$&half_reference fall=1 td=20n
meas tran top_rise when v(top)=$&half rise=1 td=20n
meas tran track_rise when v(track)=$&half rise=1 td=20n
meas tran top_fall when v(top)=$&half fall=1 td=20n
meas tran track_fall when v(track)=$&half fall=1 td=20n
meas tran drive_rise when v(drive)=$&half_reference rise=1 td=20n
meas tran top_b_fall when v(top_b)=$&half fall=1 td=20n
meas tran top_b_rise when v(top_b)=$&half rise=1 td=20n
meas tran track_b_fall when v(track_b)=$&half fall=1 td=20n
meas tran track_b_rise when v(track_b)=$&half rise=1 td=20n
meas tran drive_b_rise when v(drive_b)=$&half rise=1 td=20n
meas tran drive_b_fall when v(drive_b)=$&half fall=1 td=20n
let gap_drive_top_ps = (top_rise - drive_fall) * 1e12
let gap_drive_track_ps = (track_rise - drive_fall) * 1e12
let gap_top_track_ps = (track_fall - top_fall) * 1e12
let gap_track_drive_ps = (drive_rise - track_fall) * 1e12
let skew_top_ps = (top_b_rise - top_fall) * 1e12
let skew_track_ps = (track_b_rise - track_fall) * 1e12
let skew_drive_ps = (drive_b_fall - drive_rise) * 1e12
let gap_drive_b_track_ps = (track_rise - drive_b_rise) * 1e12
print gap_drive_top_ps gap_drive_track_ps gap_top_track_ps gap_track_drive_ps gap_drive_b_track_ps
print skew_top_ps skew_track_ps skew_drive_ps
meas tran vx_before find v(vx) at=29n
meas tran vx_min min v(vx) from=29n to=80n
meas tran vx_max max v(vx) from=29n to=80n
meas tran vx_sampled find v(vx) at=$&top_fall
let vx_droop_mv = (vx_max - vx_min) * 1000
print vx_before vx_sampled vx_droop_mv

* GATE DRIVE
* Energy from the phase generator's supply and the DRIVE buffer's over one rise and one fall of
* SAMPLE, which includes the input switches' gates.
meas tran phase_charge integ i(vsupply_phase) from=25n to=100n
meas tran gate_charge integ i(vgate_meter) from=25n to=100n
let phase_energy_pj = (-phase_charge * vdd + gate_charge * reference) * 1e12
print phase_energy_pj

* TOP-PLATE TRACK ERROR
* SAMPLE stays high, 1 V peak differential at 2 MHz; the last period is read.
alterparam down_p = 0
alterparam down_n = 0
alterparam vin = 0.6
alterparam amplitude = 0.5
alterparam t_fall = 5u
reset
tran 100p 1.1u
let top_difference = v(topp) - v(topn)
meas tran top_error_max max top_difference from=600n to=1.1u
meas tran top_error_min min top_difference from=600n to=1.1u
let top_track_error_mv = (top_error_max - top_error_min) / 2 * 1000
let input_error = v(vinp) - v(vinn) - v(xside_p.bottom_a6) + v(xside_n.bottom_a6)
meas tran input_error_max max input_error from=600n to=1.1u
meas tran input_error_min min input_error from=600n to=1.1u
let input_track_error_mv = (input_error_max - input_error_min) / 2 * 1000
print top_track_error_mv input_track_error_mv
let top_track_lag_ns = top_track_error_mv / (2 * pi * frequency) * 1e6
let input_track_lag_ns = input_track_error_mv / (2 * pi * frequency) * 1e6
print top_track_lag_ns input_track_lag_ns
quit 0
.endc
.end
