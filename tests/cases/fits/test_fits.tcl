source [file join [file dirname [info script]] .. .. .. model fits.tcl]

set passed 0
set failed 0
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fits_cases_[pid]]
file mkdir $scratch

proc pass {} {
    incr ::passed
}

proc miss {name message} {
    incr ::failed
    puts "FAIL $name: $message"
}

# Passes when the script returns within a relative tolerance of the expected value.
proc near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        miss $name "raised: $value"
    } elseif {![string is double -strict $value] || abs($value - $expected) > $tolerance * abs($expected)} {
        miss $name "got $value, expected $expected"
    } else {
        pass
    }
}

proc same {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        miss $name "raised: $value"
    } elseif {$value ne $expected} {
        miss $name "got $value, expected $expected"
    } else {
        pass
    }
}

proc fails {name script} {
    if {[catch {uplevel 1 $script} value]} {
        pass
    } else {
        miss $name "returned $value instead of failing"
    }
}

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set pi [expr {acos(-1)}]

# REGENERATION
# A latch whose difference grows as od exp(t / tau) reaches 600 mV at tau ln(600 / od).
set tau 0.085
set overdrives {0.1 1.0 10.0}
set delays {}
foreach overdrive $overdrives {
    lappend delays [expr {$tau * log(600.0 / $overdrive)}]
}
near regeneration_tau {dict get [fits::regeneration $overdrives $delays 1.0] tau} $tau 1e-9
near regeneration_delay {dict get [fits::regeneration $overdrives $delays 1.0] delay} [expr {$tau * log(600.0)}] 1e-9
near regeneration_two_points {dict get [fits::regeneration {0.1 1.0} [lrange $delays 0 1] 1.0] tau} $tau 1e-9
near regeneration_reference {dict get [fits::regeneration $overdrives $delays 10.0] delay} [lindex $delays 2] 1e-9
fails regeneration_faster_when_smaller {fits::regeneration $overdrives [lreverse $delays] 1.0}
fails regeneration_one_point {fits::regeneration {1.0} {0.5} 1.0}
fails regeneration_equal_overdrives {fits::regeneration {1.0 1.0} {0.5 0.6} 1.0}
fails regeneration_garbled {fits::regeneration {0.1 1.0 x} {0.6 0.5 0.4} 1.0}
fails regeneration_negative {fits::regeneration {-0.1 1.0} {0.6 0.5} 1.0}
fails regeneration_lengths {fits::regeneration {0.1 1.0 10.0} {0.6 0.5} 1.0}

# SLOWER POLARITY
set quick [dict create delay 1.0 tau 0.07]
set slow [dict create delay 1.2 tau 0.11]
same slower_first {fits::slower $slow $quick} {delay 1.2 tau 0.11}
same slower_second {fits::slower $quick $slow} {delay 1.2 tau 0.11}
same slower_mixed {fits::slower {delay 1.3 tau 0.05} {delay 1.1 tau 0.09}} {delay 1.3 tau 0.09}

# NOISE WINDOW
# A one-sided white density S through an integrator of window T gives S / (2 T).
set frequencies {}
for {set k 0} {$k <= 80} {incr k} {
    lappend frequencies [expr {1e3 * 10**($k / 10.0)}]
}
set white [lrepeat 81 2.5e-17]
set window 0.3e-9
near noise_white {fits::window_noise $frequencies $white $window} [expr {sqrt(2.5e-17 / (2 * $window))}] 0.01
near noise_window_doubled {fits::window_noise $frequencies $white [expr {2 * $window}]} \
    [expr {sqrt(2.5e-17 / (4 * $window))}] 0.01
set flicker {}
foreach frequency $frequencies {
    lappend flicker [expr {1e-12 / $frequency}]
}
# Far below 1/T the weight is one, so K/f from 1 kHz to 1 MHz adds K ln(1000).
near noise_flicker_band {expr {[fits::window_noise $frequencies $flicker 1e-9]**2
                               - [fits::window_noise [lrange $frequencies 30 end] [lrange $flicker 30 end] 1e-9]**2}} \
    [expr {1e-12 * log(1000)}] 0.01
fails noise_short_sweep {fits::window_noise [lrange $frequencies 0 60] [lrange $white 0 60] $window}
fails noise_high_start {fits::window_noise [lrange $frequencies 40 end] [lrange $white 40 end] $window}
fails noise_nan {fits::window_noise $frequencies [lreplace $white 5 5 nan] $window}
fails noise_negative {fits::window_noise $frequencies [lreplace $white 5 5 -1e-17] $window}
fails noise_falling {fits::window_noise [lreverse $frequencies] $white $window}
fails noise_lengths {fits::window_noise $frequencies [lrange $white 1 end] $window}
fails noise_window {fits::window_noise $frequencies $white 0}

# NOISE OUTPUT
# Two devices at two frequencies, a gain of 4 and device densities of 3 and 4 nV/rtHz at the
# output, so the pair alone reads 5/4 nV/rtHz at the input.
set raw_text {Title: fits case
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
	0	frequency	frequency
	1	inoise_spectrum	voltage-density
	2	onoise_n.x1.nsg13_lv_nmos	voltage-density
	3	onoise_n.x2.nsg13_lv_nmos	voltage-density
	4	onoise_rsource	voltage-density
	5	onoise_spectrum	voltage-density
Values:
 0	1.0e3
	2.0e-9
	3.0e-9
	4.0e-9
	6.0e-9
	8.0e-9
 1	1.0e6
	2.0e-9
	3.0e-9
	4.0e-9
	6.0e-9
	8.0e-9
}
set raw_path [scratch_file noise.raw $raw_text]
near raw_density {lindex [fits::device_density [fits::read_raw $raw_path] {n.x1.nsg13_lv_nmos n.x2.nsg13_lv_nmos}] 1} \
    [expr {(5e-9 / 4)**2}] 1e-9
near raw_density_one {lindex [fits::device_density [fits::read_raw $raw_path] {n.x2.nsg13_lv_nmos}] 0} \
    [expr {(4e-9 / 4)**2}] 1e-9
same raw_frequencies {fits::raw_column [fits::read_raw $raw_path] frequency} {1.0e3 1.0e6}
fails raw_missing_device {fits::device_density [fits::read_raw $raw_path] {n.x3.nsg13_lv_nmos}}
fails raw_missing_file {fits::read_raw [file join $scratch none.raw]}
fails raw_truncated {fits::read_raw [scratch_file truncated.raw [string range $raw_text 0 end-30]]}
fails raw_nan {fits::read_raw [scratch_file nan.raw [string map {4.0e-9 nan} $raw_text]]}
fails raw_garbled {fits::read_raw [scratch_file garbled.raw [string map {6.0e-9 six} $raw_text]]}
fails raw_complex {fits::read_raw [scratch_file complex.raw [string map {"Flags: real" "Flags: complex"} $raw_text]]}
fails raw_no_header {fits::read_raw [scratch_file header.raw [string map {"No. Variables: 6" ""} $raw_text]]}
fails raw_empty {fits::read_raw [scratch_file empty.raw ""]}

# NOISE CHECK
# A MOS of gm 1 mS and gamma 2/3 on a node of 2 kohm, referenced to a plain 2 kohm load.
set thermal [expr {4 * $fits::boltzmann * 300.0}]
set impedance 2e3
set mos_density [expr {sqrt(2.0 / 3 * $thermal * 1e-3) * $impedance}]
set load_density [expr {sqrt($thermal / 2e3) * $impedance}]
near mos_gamma {fits::mos_gamma $mos_density $load_density 2e3 [expr {1e-3 * $impedance}] 300.0} [expr {2.0 / 3}] 1e-9
near mos_gamma_doubled {fits::mos_gamma [expr {sqrt(2) * $mos_density}] $load_density 2e3 [expr {1e-3 * $impedance}] 300.0} \
    [expr {4.0 / 3}] 1e-9
fails mos_gamma_silent {fits::mos_gamma 0 $load_density 2e3 2.0 300.0}
fails mos_gamma_nan {fits::mos_gamma nan $load_density 2e3 2.0 300.0}
# A 30 kohm resistor over 10 kohm: the densities at the tap are sqrt(4kTR) times the other's share.
set test_density [expr {sqrt($thermal * 30e3) * 10e3 / 40e3}]
set plain_density [expr {sqrt($thermal * 10e3) * 30e3 / 40e3}]
near resistor_share {fits::resistor_share $test_density $plain_density 30e3 10e3 0} 1.0 1e-9
near resistor_share_doubled {fits::resistor_share [expr {sqrt(2) * $test_density}] $plain_density 30e3 10e3 0} 2.0 1e-9
# The same with 2 kohm of source resistance in the upper arm.
set test_density [expr {sqrt($thermal * 30e3) * 10e3 / 42e3}]
set plain_density [expr {sqrt($thermal * 10e3) * 32e3 / 42e3}]
near resistor_share_series {fits::resistor_share $test_density $plain_density 30e3 10e3 2e3} 1.0 1e-9
fails resistor_share_silent {fits::resistor_share 0 $plain_density 30e3 10e3 0}
fails resistor_share_negative_series {fits::resistor_share $test_density $plain_density 30e3 10e3 -50}

# TRACK FIT
# Samples of a sine at 2 MHz through a known static error, lag and signal-dependent lag.
proc lag_samples {amplitude offset tau tau2 tau4 phases} {
    set frequency 1.98828125e6
    set inputs {}
    set slopes {}
    set samples {}
    foreach phase $phases {
        set input [expr {$amplitude * sin($phase)}]
        set slope [expr {$amplitude * 2 * $::pi * $frequency * cos($phase)}]
        lappend inputs $input
        lappend slopes $slope
        lappend samples [expr {$input - ($tau + $tau2 * $input**2 + $tau4 * $input**4) * $slope + $offset}]
    }
    return [list $inputs $slopes $samples]
}
set phases {}
for {set k 0} {$k < 24} {incr k} {
    lappend phases [expr {2 * $pi * 1.98828125e6 * (55.5e-9 + 75e-9 * $k)}]
}
lassign [lag_samples 1.0 1.2e-3 0.45e-9 0.3e-9 0.8e-9 $phases] inputs slopes samples
set fit [fits::track $inputs $slopes $samples]
near track_offset {dict get $fit offset} 1.2e-3 1e-6
near track_tau {dict get $fit tau} 0.45e-9 1e-6
near track_tau2 {dict get $fit tau2} 0.3e-9 1e-6
near track_tau4 {dict get $fit tau4} 0.8e-9 1e-6
near track_residual {expr {[dict get $fit rms] + 1.0}} 1.0 1e-9

# The slow_cold shape: a lag that peaks at zero input and falls off by x^2, then turns up by x^4.
set fit [fits::track {*}[lag_samples 1.0 -0.7e-3 0.4e-9 -1.6e-9 1.45e-9 $phases]]
near track_offset_negative {dict get $fit offset} -0.7e-3 1e-6
near track_tau_peaked {dict get $fit tau} 0.4e-9 1e-6
near track_tau2_negative {dict get $fit tau2} -1.6e-9 1e-6
near track_tau4_positive {dict get $fit tau4} 1.45e-9 1e-6
set fit [fits::track {*}[lag_samples 1.0 0.0 -0.2e-9 0.5e-9 -0.9e-9 $phases]]
near track_tau_negative {dict get $fit tau} -0.2e-9 1e-6
near track_tau4_negative {dict get $fit tau4} -0.9e-9 1e-6

# A 0.25 V peak leaves x^4 below 4e-3 V^4, which the column scaling must absorb.
set fit [fits::track {*}[lag_samples 0.25 0.1e-3 0.3e-9 2e-9 40e-9 $phases]]
near track_small_tau2 {dict get $fit tau2} 2e-9 1e-6
near track_small_tau4 {dict get $fit tau4} 40e-9 1e-6

# Each input taken once rising and once falling. An error common to both samples of a pair that
# sums to zero over the pairs lies off every column, so the fit is unchanged and the residual
# is that error's rms.
set phases {}
for {set k 0} {$k < 8} {incr k} {
    set phase [expr {$pi * (($k + 0.5) / 8 - 0.5)}]
    lappend phases $phase [expr {$pi - $phase}]
}
lassign [lag_samples 1.0 0.5e-3 0.45e-9 0.3e-9 0.8e-9 $phases] inputs slopes samples
set disturbed {}
for {set k 0} {$k < [llength $samples]} {incr k} {
    lappend disturbed [expr {[lindex $samples $k] + (($k / 2) % 2 ? -0.4e-3 : 0.4e-3)}]
}
set fit [fits::track $inputs $slopes $disturbed]
near track_residual_known {dict get $fit rms} 0.4e-3 1e-6
near track_residual_offset {dict get $fit offset} 0.5e-3 1e-6
near track_residual_tau4 {dict get $fit tau4} 0.8e-9 1e-6

# Inputs of only two magnitudes cannot tell the x^2 term from the x^4 one.
set two_levels [lrepeat 4 0.3 -0.3 0.7 -0.7]
set level_slopes [lrepeat 4 1e7 -1e7 5e6 -5e6]
set level_samples {}
foreach input $two_levels slope $level_slopes {
    lappend level_samples [expr {$input - 0.4e-9 * $slope}]
}
fails track_two_levels {fits::track $two_levels $level_slopes $level_samples}
fails track_one_phase {fits::track [lrepeat 8 0.5] [lrepeat 8 1e7] [lrepeat 8 0.49]}
fails track_few {fits::track [lrange $inputs 0 6] [lrange $slopes 0 6] [lrange $samples 0 6]}
fails track_lengths {fits::track $inputs [lrange $slopes 1 end] $samples}
fails track_garbled {fits::track $inputs $slopes [lreplace $samples 3 3 x]}
fails track_nan {fits::track [lreplace $inputs 2 2 nan] $slopes $samples}

# THIRD HARMONIC
# 2 ns/V2 at 2 MHz and 1 V peak: 2e-9 * 2 pi 2e6 / 4 = 6.28e-3, or -44.0 dBc.
near third_harmonic {fits::third_harmonic_dbc 2e-9 0 1.0 2e6} [expr {20 * log10(2e-9 * 2 * $pi * 2e6 / 4)}] 1e-9
near third_harmonic_sign {fits::third_harmonic_dbc -2e-9 0 1.0 2e6} [expr {20 * log10(2e-9 * 2 * $pi * 2e6 / 4)}] 1e-9
near third_harmonic_amplitude {expr {[fits::third_harmonic_dbc 2e-9 0 0.5 2e6] - [fits::third_harmonic_dbc 2e-9 0 1.0 2e6]}} \
    [expr {40 * log10(0.5)}] 1e-9
# 2 ns/V4 alone: 3 / 16 of 2e-9 * 2 pi 2e6, and the fourth power of the peak.
near third_harmonic_tau4 {fits::third_harmonic_dbc 0 2e-9 1.0 2e6} [expr {20 * log10(3 * 2e-9 * 2 * $pi * 2e6 / 16)}] 1e-9
near third_harmonic_tau4_amplitude {expr {[fits::third_harmonic_dbc 0 2e-9 0.5 2e6] - [fits::third_harmonic_dbc 0 2e-9 1.0 2e6]}} \
    [expr {80 * log10(0.5)}] 1e-9
# The two terms add at the same sign and cancel at tau4 = -4 tau2 / (3 A^2).
near third_harmonic_sum {fits::third_harmonic_dbc 2e-9 2e-9 1.0 2e6} [expr {20 * log10(7 * 2e-9 * 2 * $pi * 2e6 / 16)}] 1e-9
near third_harmonic_difference {fits::third_harmonic_dbc 2e-9 -2e-9 1.0 2e6} [expr {20 * log10(2e-9 * 2 * $pi * 2e6 / 16)}] 1e-9
near third_harmonic_cancelled {fits::third_harmonic_dbc 3e-9 -4e-9 1.0 2e6} -300.0 1e-9

# The same figure from a discrete Fourier sum of the lag's error over one period of the sine,
# at the third harmonic and against the peak.
proc harmonic_of_lag {tau tau2 tau4 amplitude frequency} {
    set points 64
    set cosine 0.0
    set sine 0.0
    for {set k 0} {$k < $points} {incr k} {
        set phase [expr {2 * $::pi * $k / $points}]
        set input [expr {$amplitude * sin($phase)}]
        set slope [expr {$amplitude * 2 * $::pi * $frequency * cos($phase)}]
        set error [expr {-($tau + $tau2 * $input**2 + $tau4 * $input**4) * $slope}]
        set cosine [expr {$cosine + $error * cos(3 * $phase)}]
        set sine [expr {$sine + $error * sin(3 * $phase)}]
    }
    return [expr {20 * log10(2 * hypot($cosine, $sine) / $points / $amplitude)}]
}
near third_harmonic_fourier {fits::third_harmonic_dbc -1.6e-9 1.45e-9 1.0 1.98828125e6} \
    [harmonic_of_lag 0.4e-9 -1.6e-9 1.45e-9 1.0 1.98828125e6] 1e-9
near third_harmonic_fourier_small {fits::third_harmonic_dbc 0.3e-9 0.8e-9 0.6 1.98828125e6} \
    [harmonic_of_lag 0.45e-9 0.3e-9 0.8e-9 0.6 1.98828125e6] 1e-9

# ATTENUATION
near attenuation {fits::attenuation {0.44 -0.22 0.0011} {0.5 -0.25 0.00125}} 0.88 1e-9
fails attenuation_none {fits::attenuation {0.1 0.2} {0 0}}
fails attenuation_lengths {fits::attenuation {0.1 0.2} {0.1}}
fails attenuation_garbled {fits::attenuation {0.1 x} {0.1 0.2}}

# DAC STATES
same code_state_zero {dict get [fits::code_state 0] weight} 127
same code_state_full {dict get [fits::code_state 255] weight} -127
same code_state_middle {fits::code_state 128} {down_p {0 1 1 1 1 1 1} down_n {1 0 0 0 0 0 0} weight -1}
same code_state_low_bit {dict get [fits::code_state 3] down_n} {0 0 0 0 0 0 1}
fails code_state_range {fits::code_state 256}
fails code_state_garbled {fits::code_state 12.5}
same ideal_code_middle {fits::ideal_code 0.0 1.0} 128
same ideal_code_below {fits::ideal_code -0.004 1.0} 127
same ideal_code_clip_high {fits::ideal_code 1.5 1.0} 255
same ideal_code_clip_low {fits::ideal_code -1.5 1.0} 0

# DAC UNIT COUNTS
set array_text {* Generated array
.subckt dac_array VDD VSS VREF VIN TOP D
xa1 VDD VSS VREF VIN bottom_a1 D dac_cell units=2
xa1_u0 TOP bottom_a1 dac_unit
xa1_u1 TOP bottom_a1 dac_unit
xb1_u0 TOP
+ bottom_b1 dac_unit
xa0_u0 TOP bottom_a0 dac_unit
xdummy_b_u0 TOP bottom_dummy_b dac_unit
cw_a1 bottom_a1 VSS 3f
.ends dac_array
xstray TOP bottom_a6 dac_unit
}
set counts [fits::count_units [scratch_file array.spice $array_text]]
same units_a1 {dict get $counts a1} 2
same units_b1 {dict get $counts b1} 1
same units_a6 {dict get $counts a6} 0
same units_dummy_b {dict get $counts dummy_b} 1
same units_dummy_a {dict get $counts dummy_a} 0
fails units_unknown_half {fits::count_units [scratch_file unknown.spice [string map {bottom_a0 bottom_c0} $array_text]]}
fails units_not_on_top {fits::count_units [scratch_file top.spice [string map {"xa0_u0 TOP" "xa0_u0 VX"} $array_text]]}
fails units_no_array {fits::count_units [scratch_file other.spice [string map {dac_array dac_other} $array_text]]}
fails units_open_array {fits::count_units [scratch_file open.spice [string map {.ends .end} $array_text]]}
fails units_none {fits::count_units [scratch_file none.spice [string map {dac_unit dac_cap} $array_text]]}
fails units_missing_file {fits::count_units [file join $scratch absent.spice]}

# LOGS
set log [scratch_file run.log "delay_rise_a = 1.05\noffset_mv = -1.3e-01  hysteresis_mv = -2.5e-01\nrepeat = 1\nrepeat = 2\nword = high\n"]
set values [fits::read_values $log]
near log_number {fits::number $values offset_mv} -0.13 1e-9
near log_second_on_line {fits::number $values hysteresis_mv} -0.25 1e-9
fails log_missing {fits::number $values plate_mv}
fails log_repeated {fits::number $values repeat}
fails log_garbled {fits::number $values word}
fails log_missing_file {fits::read_values [file join $scratch absent.log]}
same log_clean {fits::log_faults $log} {}
same log_error {llength [fits::log_faults [scratch_file error.log "Circuit: x\nError: no such vector v(q)\n"]]} 1
same log_timestep {llength [fits::log_faults [scratch_file step.log "doAnalyses: TRAN:  Timestep too small\n"]]} 1

# START-UP FILE
fails osdi_wrong_kit {fits::kit_osdi [file join $scratch nokit]}
same osdi_models {llength [fits::kit_osdi $env(PDK_ROOT)]} 4
file mkdir [file join $scratch init]
fits::write_spiceinit [file join $scratch init] {/kit/a.osdi /kit/b.osdi}
same spiceinit_lines {fits::read_text [file join $scratch init .spiceinit]} "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi /kit/a.osdi\nosdi /kit/b.osdi\n"
same log_unknown_model {llength [fits::log_faults [scratch_file model.log "Unknown model type psp103va - ignored\n"]]} 1

# NUMBERS
near number_femto {fits::spice_number 25f} 25e-15 1e-12
near number_micro {fits::spice_number 1.15u} 1.15e-6 1e-12
near number_mega {fits::spice_number 1meg} 1e6 1e-12
near number_milli {fits::spice_number 2M} 2e-3 1e-12
near number_plain {fits::spice_number 3} 3.0 1e-12
fails number_garbled {fits::spice_number 25ff}
fails number_word {fits::spice_number wide}

# SUBCIRCUITS AND THE INTEGRATING COPY
set comparator_text {* cells
.subckt comparator VDD VSS CLK PD INP INN Q QB
XMreset_drain_p drain_p CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XMreset_set_b set_b CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XMreset_reset_b VDD CLK reset_b VDD sg13_lv_pmos w=1u l=0.13u
XMreset_drain_n VDD CLK drain_n VDD sg13_lv_pmos w=1u l=0.13u
XMlatch_p_set set_b reset_b VDD VDD sg13_lv_pmos w=1.5u l=0.35u
XMlatch_p_reset VDD set_b reset_b VDD sg13_lv_pmos w=1.5u l=0.35u
XMlatch_n_set set_b reset_b drain_p VSS sg13_lv_nmos w=1.5u l=0.5u
XMlatch_n_reset drain_n set_b reset_b VSS sg13_lv_nmos w=1.5u l=0.5u
XMinput_p drain_p INP tail VSS sg13_lv_nmos w=16u l=0.5u ng=4
XMinput_n drain_n INN
+ tail VSS sg13_lv_nmos w=16u l=0.5u ng=4
XMtail tail CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMq_p_set Q set_b VDD VDD sg13_lv_pmos w=1u l=0.13u
XMq_n_set q_stack set_b VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw1 INP tail 0.5f
.ends comparator
.subckt other A B
.ends other
}
set subckt [fits::subckt $comparator_text comparator]
same subckt_first {lindex [split $subckt "\n"] 0} {.subckt comparator VDD VSS CLK PD INP INN Q QB}
same subckt_last {lindex [split $subckt "\n"] end} {.ends comparator}
fails subckt_missing {fits::subckt $comparator_text clock_buffer}
fails subckt_twice {fits::subckt "$comparator_text$comparator_text" comparator}
set copy [fits::integrating_copy $subckt]
set copied [split [dict get $copy text] "\n"]
same copy_loads {dict get $copy loads} {XMreset_set_b XMreset_reset_b}
same copy_devices {llength [dict get $copy devices]} 13
same copy_header {lindex $copied 0} {.subckt comparator_integrating VDD VSS CLK PD INP INN Q QB}
same copy_ends {lindex $copied end} {.ends comparator_integrating}
same copy_output_reset {lsearch -inline $copied XMreset_set_b*} {XMreset_set_b set_b VSS VDD VDD sg13_lv_pmos w=1u l=0.13u}
same copy_drain_reset {lsearch -inline $copied XMreset_drain_n*} {XMreset_drain_n VDD CLK drain_n VDD sg13_lv_pmos w=1u l=0.13u}
same copy_latch_n {lsearch -inline $copied XMlatch_n_reset*} {XMlatch_n_reset drain_n VDD reset_b VSS sg13_lv_nmos w=1.5u l=0.5u}
same copy_latch_p {lsearch -inline $copied XMlatch_p_reset*} {XMlatch_p_reset VDD VDD reset_b VDD sg13_lv_pmos w=1.5u l=0.35u}
same copy_output_stage {lsearch -inline $copied XMq_p_set*} {XMq_p_set Q set_b VDD VDD sg13_lv_pmos w=1u l=0.13u}
same copy_joined {lsearch -inline $copied XMinput_n*} {XMinput_n drain_n INN tail VSS sg13_lv_nmos w=16u l=0.5u ng=4}
fails copy_no_latch_n {fits::integrating_copy [regsub -line {^XMlatch_n_reset .*$} $subckt ""]}
fails copy_no_output_reset {fits::integrating_copy [regsub -line {^XMreset_set_b .*$} $subckt ""]}
fails copy_no_latch_p {fits::integrating_copy [regsub -line {^XMlatch_p_set .*$} $subckt ""]}
fails copy_no_supply {fits::integrating_copy [string map {" VDD VSS CLK" " VCC VSS CLK"} $subckt]}
fails copy_not_subckt {fits::integrating_copy [join [lrange [split $subckt "\n"] 1 end] "\n"]}

# PARAMETER FILE
set parameters [dict create]
foreach key $fits::parameter_keys {
    dict set parameters $key 1.5
}
set path [file join $scratch params.txt]
fits::write_parameters $path $parameters {"corner typical"}
set written [split [string trim [fits::read_text $path]] "\n"]
same parameters_comment {lindex $written 0} {# corner typical}
same parameters_count {llength $written} [expr {[llength $fits::parameter_keys] + 1}]
same parameters_line {lindex $written 1} {offset_mv = 1.5}
set keys {}
foreach line [lrange $written 1 end] {
    regexp {^(\S+) = (\S+)$} $line -> key value
    lappend keys $key
}
same parameters_keys {set keys} [list {*}$fits::parameter_keys]
fails parameters_missing {fits::write_parameters $path [dict remove $parameters noise_mv] {}}
fails parameters_unknown {fits::write_parameters $path [dict merge $parameters {third_harmonic_dbc -70}] {}}
fails parameters_garbled {fits::write_parameters $path [dict merge $parameters {unit_ff 2.1fF}] {}}
fails parameters_nan {fits::write_parameters $path [dict merge $parameters {unit_ff nan}] {}}

file delete -force $scratch
puts "fits: $passed passed, $failed failed"
exit [expr {$failed > 0}]
