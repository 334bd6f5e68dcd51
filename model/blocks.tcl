source [file join [file dirname [info script]] fits.tcl]

proc fail {message} {
    puts stderr "blocks: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh model/blocks.tcl OUT_FILE"
}
set out_file [lindex $argv 0]

# ENVIRONMENT
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VREF PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VREF} {
    if {![fits::finite $env($name)]} {
        fail "$name is not a number: $env($name)"
    }
}
set root [pwd]
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set stdcells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set array [file join $root spice dac_array.spice]
set converter [file join $root spice caurel.spice]
set offset_deck [file join $root benches offset.sp]
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $stdcells $array $converter $offset_deck] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
if {[catch {fits::kit_osdi $env(PDK_ROOT)} osdi]} {
    fail $osdi
}
if {[catch {exec getconf CLK_TCK} clock_ticks] || ![string is integer -strict $clock_ticks]} {
    fail "cannot read the clock tick of the CPU counters"
}

if {[catch {fits::read_text $env(SIGNOFF_NETLIST)} netlist]} {
    fail $netlist
}
foreach cell {comparator clock_buffer phase_generator dac_cell dac_cell_ground dac_unit top_switch vx_reference dac_gate_buffer} {
    if {[catch {fits::subckt $netlist $cell} message]} {
        fail "$env(SIGNOFF_NETLIST): $message"
    }
}

# RUNS
set cpu [dict create]

proc children_cpu {} {
    set stat [fits::read_text /proc/self/stat]
    set fields [regexp -all -inline {\S+} [string range $stat [expr {[string last ")" $stat] + 1}] end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($::clock_ticks)}]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder of its own with a start-up file of its own.
proc block_folder {block} {
    set folder [file join $::env(SIGNOFF_DIR) $block]
    file mkdir $folder
    fits::write_spiceinit $folder $::osdi
    return $folder
}

# The block deck behind its title line, after the corner's header, the cells, the kit's
# standard cells and the DAC array.
proc compose {block source} {
    set lines [split [fits::read_text $source] "\n"]
    set includes [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::stdcells $::array]
    set deck [list [lindex $lines 0]]
    foreach path $includes {
        lappend deck ".include [file normalize $path]"
    }
    write_file [file join $::env(SIGNOFF_DIR) $block $block.sp] "[join [concat $deck [lrange $lines 1 end]] \n]\n"
}

proc simulate {block} {
    set folder [file join $::env(SIGNOFF_DIR) $block]
    set log [file join $folder $block.log]
    set ::env(SPICE_USERINIT_DIR) $folder
    set before [children_cpu]
    cd $folder
    set status [catch {exec ngspice -b $block.sp > $log 2>@1} message]
    cd $::root
    dict set ::cpu $block [expr {[children_cpu] - $before}]
    set faults [fits::log_faults $log]
    if {$status} {
        set tail [lrange [split [string trim [fits::read_text $log]] "\n"] end-4 end]
        fail "$block: ngspice failed ([join $tail { | }])"
    }
    if {[llength $faults] > 0} {
        fail "$block: [lindex $faults 0] (see $log)"
    }
    return [fits::read_values $log]
}

proc figure {values name} {
    if {[catch {fits::number $values $name} value]} {
        fail $value
    }
    return $value
}

set parameters [dict create]
set figures [dict create]
set temperature [expr {$env(SIGNOFF_TEMP) + 273.15}]

# NOISE CHECK
# The estimate below relies on the kit's MOS (PSP through OSDI) and rppd models making noise
# in .noise on this ngspice, so both are measured first against plain resistors.
set folder [block_folder noise_check]
compose noise_check [file join $root model blocks noise_check.sp]
set values [simulate noise_check]
if {[catch {
    set mos [fits::read_raw [file join $folder mos.raw]]
    set poly [fits::read_raw [file join $folder poly.raw]]
    set gain [expr {[lindex [fits::raw_column $mos onoise_spectrum] 0] / [lindex [fits::raw_column $mos inoise_spectrum] 0]}]
    set gamma [fits::mos_gamma [lindex [fits::raw_column $mos onoise_n.xmos.nsg13_lv_nmos] 0] \
                   [lindex [fits::raw_column $mos onoise_rload] 0] [figure $values load_ohm] $gain $temperature]
    set divider [figure $values divider_ohm]
    set drop [expr {[figure $values bias_v] - [figure $values divider_v]}]
    set poly_resistance [expr {$divider * $drop / [figure $values divider_v]}]
    set share [fits::resistor_share [lindex [fits::raw_column $poly onoise_n.xpoly.nr1] 0] \
                   [lindex [fits::raw_column $poly onoise_rdivider] 0] $poly_resistance $divider \
                   [figure $values source_ohm]]
} message]} {
    fail "noise check: $message"
}
if {$gamma < 0.3 || $gamma > 3} {
    fail "noise check: the kit's MOS model gives a drain noise of $gamma times 4kT gm"
}
if {$share < 0.8 || $share > 1.25} {
    fail "noise check: rppd gives $share times the noise of its resistance"
}
dict set figures noise_check_mos_gamma $gamma
dict set figures noise_check_rppd_share $share

# DAC WEIGHTS
if {[catch {fits::count_units $array} counts]} {
    fail $counts
}
dict for {half count} $counts {
    dict set parameters units_$half $count
}

# cap_cmim mismatch law of the kit (IHP SG13G2 ngspice models, capacitor mismatch library,
# section cmim): the capacitance scales by 1 + N(0, 0.01) / sqrt(W L / 1 um2).
set unit [fits::subckt $netlist dac_unit]
set plates [regexp -all -inline -nocase {\m\S+\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s+m=1\M} $unit]
if {[llength $plates] != 3} {
    fail "dac_unit does not hold exactly one cap_cmim with m=1"
}
set area [expr {[fits::spice_number [lindex $plates 1]] * [fits::spice_number [lindex $plates 2]] * 1e12}]
dict set parameters unit_sigma_pct [expr {1.0 / sqrt($area)}]

set folder [block_folder dac]
compose dac [file join $root model blocks dac.sp]
set values [simulate dac]
dict set parameters unit_ff [figure $values unit_ff]

# Wire load of each top plate from the converter's netlist, plus the top switch and the
# comparator input measured above.
set wires {}
foreach net {topp topn} {
    if {![regexp -nocase -line "^cw_$net\\s+$net\\s+vss\\s+(\\S+)\\s*$" [fits::read_text $converter] -> value]} {
        fail "$converter has no wire load on [string toupper $net]"
    }
    lappend wires [expr {[fits::spice_number $value] * 1e15}]
}
set top_parasitic [expr {([lindex $wires 0] + [figure $values plate_p_ff] + [lindex $wires 1] + [figure $values plate_n_ff]) / 2}]
dict set parameters top_parasitic_ff $top_parasitic
set array_ff [expr {[tcl::mathop::+ {*}[dict values $counts]] * [dict get $parameters unit_ff]}]
dict set figures model_attenuation [expr {$array_ff / ($array_ff + $top_parasitic)}]

# SAMPLED THERMAL NOISE
# The model draws kT/C on each top plate at the corner's temperature. Printed here as the rms
# difference at the plates, and referred to the input through the attenuation.
dict set parameters temperature_c $env(SIGNOFF_TEMP)
set plate_ktc [expr {sqrt(2 * $fits::boltzmann * ($env(SIGNOFF_TEMP) + 273.15) / (($array_ff + $top_parasitic) * 1e-15))}]
dict set figures ktc_plate_uv [expr {$plate_ktc * 1e6}]
dict set figures ktc_input_uv [expr {$plate_ktc * 1e6 * ($array_ff + $top_parasitic) / $array_ff}]

# OFFSET
# The trim search of the offset bench, on this corner's netlist and without mismatch.
block_folder offset
compose offset $offset_deck
set values [simulate offset]
set offset_mv [figure $values offset_mv]
set hysteresis_mv [figure $values hysteresis_mv]
dict set parameters offset_mv $offset_mv
dict set figures hysteresis_mv $hysteresis_mv

# DECISION TIME
# Each timed decision is set against the threshold that the trim search found after the same
# latch state, so that the small overdrives are measured from the real threshold. Both
# polarities are fitted, and the slower figure of each is kept.
set folder [block_folder decision]
write_file [file join $folder inputs.spice] [format ".param threshold_after_low=%.9g threshold_after_high=%.9g\n" \
    [expr {($offset_mv + $hysteresis_mv / 2) * 1e-3}] [expr {($offset_mv - $hysteresis_mv / 2) * 1e-3}]]
compose decision [file join $root model blocks decision.sp]
set values [simulate decision]
set overdrives {}
foreach label {a b c} {
    lappend overdrives [figure $values overdrive_${label}_mv]
}
set reference_mv 1.0
set fits_by_polarity {}
foreach polarity {rise fall} {
    set delays {}
    foreach label {a b c} {
        lappend delays [figure $values delay_${polarity}_$label]
    }
    if {[catch {fits::regeneration $overdrives $delays $reference_mv} fit]} {
        fail "decision, $polarity: $fit"
    }
    lappend fits_by_polarity $fit
    dict set figures decision_delay_${polarity}_ns [dict get $fit delay]
    dict set figures regeneration_tau_${polarity}_ns [dict get $fit tau]
}
set slower [fits::slower {*}$fits_by_polarity]
dict set parameters decision_delay_ns [dict get $slower delay]
dict set parameters decision_overdrive_mv $reference_mv
dict set parameters regeneration_tau_ns [dict get $slower tau]
set integration_ns [expr {([figure $values integration_rise_a] + [figure $values integration_fall_a]) / 2}]
dict set figures integration_ns $integration_ns

# NOISE
# noise_mv is an estimate: ngspice has no periodic noise analysis, so the comparator is held in
# its integration phase for .noise and its input-referred density is seen through a window of
# the integration time.
set folder [block_folder noise]
if {[catch {fits::integrating_copy [fits::subckt $netlist comparator]} copy]} {
    fail "noise: $copy"
}
write_file [file join $folder integrating.spice] "[dict get $copy text]\n"
compose noise [file join $root model blocks noise.sp]
set values [simulate noise]
set devices {}
set every {}
foreach device [dict get $copy devices] {
    lassign $device name model
    set vector n.xintegrating.[string tolower $name].n$model
    lappend every $vector
    if {$name ni [dict get $copy loads]} {
        lappend devices $vector
    }
}
if {[catch {
    set raw [fits::read_raw [file join $folder noise.raw]]
    set frequencies [fits::raw_column $raw frequency]
    set window [expr {$integration_ns * 1e-9}]
    set noise [fits::window_noise $frequencies [fits::device_density $raw $devices] $window]
    set noise_with_loads [fits::window_noise $frequencies [fits::device_density $raw $every] $window]
} message]} {
    fail "noise: $message"
}
dict set parameters noise_mv [expr {$noise * 1e3}]
dict set figures noise_with_loads_mv [expr {$noise_with_loads * 1e3}]
dict set figures integrating_drain_v [figure $values drain_v]
dict set figures integrating_tail_v [figure $values tail_v]

# TRACK ERROR
# Frames of three clock cycles: SAMPLE high for two, as the control holds it, then low for one.
# DOWN lines clear when SAMPLE rises and take the state that the conversion of the last sample
# would end with 12.5 ns after it falls, so every track phase starts from the previous DAC
# state. The first frame starts from the operating point and is left out of the fit.
# The x^4 term rests on the samples near the zero crossings, where the lag peaks at slow_cold,
# so 24 frames are fitted, seven of them below 0.4 V.
set frames 25
set frame_ns 75.0
set first_ns 5.3
set edge_ns 0.2
set frequency [expr {509.0 / 1024 * 4e6}]
set amplitude 1.0
set vref $env(SIGNOFF_VREF)
set pi [expr {acos(-1)}]

set folder [block_folder track]
set stimulus [list [format ".param frequency=%.9g amplitude=%.9g phase=0" $frequency $amplitude] \
                  [format ".param tstop=%.9gn" [expr {$first_ns + $frames * $frame_ns + 1}]] \
                  ".csparam frames=$frames"]
set sample_points "0 {vdd}"
set states {}
for {set k 0} {$k < $frames} {incr k} {
    set start [expr {$first_ns + $k * $frame_ns}]
    set fall [expr {$start + 50}]
    if {$k > 0} {
        append sample_points [format " %.4fn 0 %.4fn {vdd}" $start [expr {$start + $edge_ns}]]
    }
    append sample_points [format " %.4fn {vdd} %.4fn 0" $fall [expr {$fall + $edge_ns}]]
    set input [expr {$amplitude * sin(2 * $pi * $frequency * $fall * 1e-9)}]
    lappend states [fits::code_state [fits::ideal_code $input $vref]]
}
lappend stimulus "vsample sample_source 0 pwl($sample_points)"
foreach side {p n} {
    foreach j {6 5 4 3 2 1 0} index {0 1 2 3 4 5 6} {
        set points "0 0"
        for {set k 0} {$k < $frames} {incr k} {
            if {[lindex [dict get [lindex $states $k] down_$side] $index]} {
                set set_time [expr {$first_ns + $k * $frame_ns + 62.5}]
                set clear_time [expr {$first_ns + ($k + 1) * $frame_ns}]
                append points [format " %.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0" $set_time \
                                   [expr {$set_time + $edge_ns}] $clear_time [expr {$clear_time + $edge_ns}]]
            }
        }
        lappend stimulus "vdown_$side$j down_$side${j}_source 0 pwl($points)"
    }
}
write_file [file join $folder stimulus.spice] "[join $stimulus \n]\n"

# Wire loads of the converter's netlist on the nets that this run holds.
set nets {topp topn vx sample top top_b track track_b drive drive_b vinp vinn decision}
foreach j {6 5 4 3 2 1 0} {
    lappend nets down_p$j down_n$j
}
set loads {}
foreach line [split [fits::read_text $converter] "\n"] {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[string match cw_* [lindex $words 0]] && [lindex $words 1] in $nets} {
        lappend loads [join $words]
    }
}
if {[llength $loads] != [llength $nets]} {
    fail "$converter has wire loads on [llength $loads] of the [llength $nets] sampling nets"
}
write_file [file join $folder wire_loads.spice] "[join $loads \n]\n"

compose track [file join $root model blocks track.sp]
set values [simulate track]
set steps {}
set expected {}
set inputs {}
set slopes {}
set plates {}
for {set k 0} {$k < $frames} {incr k} {
    set start [figure $values start_v_$k]
    lappend steps [expr {[figure $values pattern_v_$k] - $start}]
    lappend expected [expr {2 * [figure $values vref_v_$k] * [dict get [lindex $states $k] weight] / 256.0}]
    if {$k > 0} {
        set phase [expr {2 * $pi * $frequency * [figure $values sample_ns_$k] * 1e-9}]
        lappend inputs [expr {$amplitude * sin($phase)}]
        lappend slopes [expr {$amplitude * 2 * $pi * $frequency * cos($phase)}]
        lappend plates $start
    }
}
if {[catch {
    set attenuation [fits::attenuation $steps $expected]
    set samples {}
    foreach plate $plates {
        lappend samples [expr {$plate / $attenuation}]
    }
    set track [fits::track $inputs $slopes $samples]
} message]} {
    fail "track: $message"
}
dict set parameters track_offset_mv [expr {[dict get $track offset] * 1e3}]
dict set parameters track_tau_ns [expr {[dict get $track tau] * 1e9}]
dict set parameters track_tau2_ns_per_v2 [expr {[dict get $track tau2] * 1e9}]
dict set parameters track_tau4_ns_per_v4 [expr {[dict get $track tau4] * 1e9}]
dict set figures track_attenuation $attenuation
dict set figures track_fit_rms_mv [expr {[dict get $track rms] * 1e3}]
dict set figures third_harmonic_dbc [fits::third_harmonic_dbc [dict get $track tau2] [dict get $track tau4] \
                                         $amplitude $frequency]

# PARAMETER FILE
set comments [list \
    "Caurel real-number model parameters at $env(SIGNOFF_CORNER) ($env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C)." \
    "Written by model/blocks.tcl from block runs on the corner's netlists." \
    "noise_mv is an estimate from .noise of the comparator held in its integration phase."]
if {[catch {fits::write_parameters $out_file $parameters $comments} lines]} {
    fail $lines
}
foreach line $lines {
    puts $line
}
dict for {name value} $figures {
    puts "$name = [format %.6g $value]"
}
set total 0.0
dict for {block seconds} $cpu {
    puts "cpu_${block}_s = [format %.1f $seconds]"
    set total [expr {$total + $seconds}]
}
puts "cpu_total_s = [format %.1f $total]"
