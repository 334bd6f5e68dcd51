set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set cases [file join $root tests cases model]
set model [file join $root build model caurel_model]
set work [file join $root build model cases]
file mkdir $work

set lsb [expr {2.0 / 256}]
set ideal_k [expr {256 * 2.17 / (256 * 2.17 + 70.0)}]
set passed 0
set failed 0

if {![file executable $model]} {
    puts "FAIL no model binary at $model (make model)"
    exit 1
}

proc report {name good detail} {
    global passed failed
    if {$good} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# Runs the model and returns its exit status and output.
proc run_model {arguments} {
    global model work
    set status [catch {exec $model {*}$arguments 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS" && $code ne "CHILDKILLED"} {
            return [list -1 $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

proc write_inputs {name values} {
    global work
    set path [file join $work $name.dc]
    set channel [open $path w]
    foreach value $values {
        puts $channel [format %.12f $value]
    }
    close $channel
    return $path
}

proc read_codes {path} {
    set channel [open $path r]
    set codes {}
    foreach line [split [string trim [read $channel]] "\n"] {
        lappend codes [string trim $line]
    }
    close $channel
    return $codes
}

proc ideal_code {input} {
    global lsb
    set code [expr {int(floor($input / $lsb + 128))}]
    return [expr {$code < 0 ? 0 : ($code > 255 ? 255 : $code)}]
}

proc centre {code} {
    global lsb
    return [expr {($code - 127.5) * $lsb}]
}

proc clip {code} {
    return [expr {$code < 0 ? 0 : ($code > 255 ? 255 : $code)}]
}

# Converts a list of DC inputs and returns the codes, or reports a failed run and returns none.
proc convert {name params inputs {extra {}}} {
    global cases work
    set dc [write_inputs $name $inputs]
    set codes_path [file join $work $name.codes]
    file delete $codes_path
    # The first of repeated plusargs counts, so the case's own come first.
    lassign [run_model [list {*}$extra +params=[file join $cases $params] +codes=$codes_path +dc=$dc \
                            +seed=1]] status output
    if {$status != 0} {
        report $name 0 "the model failed: [lindex [split [string trim $output] \n] 0]"
        return {}
    }
    return [read_codes $codes_path]
}

proc compare {name inputs codes expected} {
    if {[llength $codes] != [llength $expected]} {
        report $name 0 "[llength $codes] codes for [llength $expected] inputs"
        return
    }
    set wrong 0
    set first ""
    foreach code $codes want $expected input $inputs {
        if {$code != $want} {
            incr wrong
            if {$first eq ""} {
                set first "input [format %.6f $input] V gave $code, expected $want"
            }
        }
    }
    report $name [expr {$wrong == 0}] "$wrong of [llength $expected] codes wrong, first: $first"
}

proc dc_case {name params inputs expected {extra {}}} {
    set codes [convert $name $params $inputs $extra]
    if {[llength $codes] > 0} {
        compare $name $inputs $codes $expected
    }
    return $codes
}

# A run that must stop with a non-zero exit and say why on one line.
proc failing_case {name arguments reason} {
    lassign [run_model $arguments] status output
    set lines [lsearch -all -inline [split $output \n] "*$reason*"]
    report $name [expr {$status == 1 && [llength $lines] == 1}] \
        "exit status $status, [llength $lines] lines with '$reason', output: [string range $output 0 300]"
}

# CODE CENTRES AND TRANSITIONS
set centre_inputs {}
set centre_codes {}
for {set code 0} {$code < 256} {incr code} {
    lappend centre_inputs [centre $code]
    lappend centre_codes $code
}
dc_case centres ideal.params $centre_inputs $centre_codes

set inputs {}
set expected {}
for {set code 1} {$code < 256} {incr code} {
    set transition [expr {($code - 128) * $lsb}]
    lappend inputs [expr {$transition - 0.05 * $lsb}] [expr {$transition + 0.05 * $lsb}]
    lappend expected [expr {$code - 1}] $code
}
dc_case transitions ideal.params $inputs $expected

dc_case beyond_the_ends ideal.params {-1.2 -1.0 1.0 1.2 -2.0 2.0} {0 0 255 255 0 255}

# OFFSETS
# 0.9 LSB of input-referred offset moves every centre by one code, where 0.45 or 1.8 LSB would
# leave it or move it by two.
set down_one {}
set up_one {}
for {set code 0} {$code < 256} {incr code} {
    lappend down_one [clip [expr {$code - 1}]]
    lappend up_one [clip [expr {$code + 1}]]
}
set plate_offset_mv [expr {0.9 * $lsb * 1000 * $ideal_k}]
dc_case offset_plusarg ideal.params $centre_inputs $down_one [list +offset_mv=[format %.6f $plate_offset_mv]]
dc_case offset_negative ideal.params $centre_inputs $up_one \
    [list +offset_mv=[format %.6f [expr {-$plate_offset_mv}]]]
dc_case half_plate half_plate.params $centre_inputs $down_one
dc_case track_offset track_offset.params $centre_inputs $up_one

# TRACES
# Columns: time, fitted input, fitted slope, stored sample, exact input, exact slope.
proc read_trace {path} {
    set rows {}
    if {[catch {open $path r} channel]} {
        return {}
    }
    foreach line [split [string trim [read $channel]] "\n"] {
        if {[string index $line 0] ne "#"} {
            lappend rows $line
        }
    }
    close $channel
    return $rows
}

proc parameter {params name} {
    global cases
    set channel [open [file join $cases $params] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "$params has no $name"
    }
    return $value
}

# A DC input is stored with a slope of exactly zero, whatever the lag.
set trace [file join $work large_lag.trace]
file delete $trace
dc_case large_lag_dc large_lag.params $centre_inputs $centre_codes [list +trace=$trace]
set rows [read_trace $trace]
set wrong 0
foreach row $rows {
    if {[lindex $row 2] != 0.0 || [lindex $row 1] != [lindex $row 4] || [lindex $row 3] != [lindex $row 4]} {
        incr wrong
    }
}
report large_lag_trace [expr {[llength $rows] == 256 && $wrong == 0}] \
    "[llength $rows] sampling instants, $wrong with a slope or an error"

# A sine of 1.98 MHz: every stored sample must follow the lag formula from the exact input
# and slope, and every code must be the ideal code of the stored sample.
proc sine_case {name params} {
    global cases work
    set codes_path [file join $work $name.codes]
    set trace [file join $work $name.trace]
    file delete $codes_path $trace
    lassign [run_model [list +params=[file join $cases $params] +codes=$codes_path +trace=$trace \
                            +sine_vppd=2.0 +bin=127 +samples=256 +seed=1]] status output
    if {$status != 0} {
        report $name 0 "the model failed: [lindex [split [string trim $output] \n] 0]"
        return
    }
    set tau [parameter $params track_tau_ns]
    set tau2 [parameter $params track_tau2_ns_per_v2]
    set tau4 [parameter $params track_tau4_ns_per_v4]
    set rows [read_trace $trace]
    set codes [read_codes $codes_path]
    set peak_slope [expr {3.14159265358979 * 127 * 0.004 / 256 * 2.0}]
    set worst_input 0.0
    set worst_slope 0.0
    set worst_stored 0.0
    set wrong 0
    foreach row $rows code $codes {
        lassign $row time input slope stored exact exact_slope
        set want [expr {$exact - ($tau + $tau2 * $exact**2 + $tau4 * $exact**4) * $exact_slope}]
        set worst_input [expr {max($worst_input, abs($input - $exact))}]
        set worst_slope [expr {max($worst_slope, abs($slope - $exact_slope) / $peak_slope)}]
        set worst_stored [expr {max($worst_stored, abs($stored - $want))}]
        if {$code != [ideal_code $want]} {
            incr wrong
        }
    }
    report $name [expr {[llength $rows] == 256 && [llength $codes] == 256 && $worst_input < 1e-6
                        && $worst_slope < 1e-4 && $worst_stored < 1e-5 && $wrong == 0}] \
        "[llength $rows] instants, [llength $codes] codes, input error $worst_input V,\
         slope error $worst_slope of the peak, stored error $worst_stored V, $wrong codes wrong"
}

sine_case sine_ideal ideal.params
sine_case sine_lag sine_lag.params
sine_case sine_lag4 sine_lag4.params

# DECISION TIME
# Below 0.905 mV a decision lands after the next rising edge, so the latch keeps bit 0 of the
# conversion before.
set below [expr {-0.05 * $lsb}]
set above [expr {0.05 * $lsb}]
set inputs [list [centre 255] $below [centre 0] $below [centre 0] $above [centre 255] $above]
dc_case slow_decision slow_decision.params $inputs {255 128 0 127 0 127 255 128}
dc_case fast_decision ideal.params $inputs {255 127 0 127 0 128 255 128}

# NOISE
# 1 mV rms at an input 1 sigma above the transition of code 128, so 84.1 % of the codes read 128.
proc count_of {codes value} {
    return [llength [lsearch -all -exact $codes $value]]
}
# Converts 1000 inputs one sigma of plate difference above that transition, checks that 84.1 %
# read 128, and returns the codes.
proc fraction_case {name params sigma_v} {
    global ideal_k
    set inputs [lrepeat 1000 [expr {$sigma_v / $ideal_k}]]
    set codes [convert $name $params $inputs]
    set high [count_of $codes 128]
    set low [count_of $codes 127]
    report ${name}_fraction [expr {[llength $codes] == 1000 && abs($high - 841) <= 35 && $high + $low == 1000}] \
        "$high of [llength $codes] codes read 128 and $low read 127, expected 841 +- 35 and the rest 127"
    dc_case ${name}_off $params $inputs [lrepeat 1000 128] {+noise=0}
    return $codes
}
set noisy [fraction_case noise noise.params 1.0e-3]
set inputs [lrepeat 1000 [expr {1.0e-3 / $ideal_k}]]
set again [convert noise_same_seed noise.params $inputs]
report noise_same_seed [expr {[llength $noisy] == 1000 && $again eq $noisy}] "the codes differ"
set other [convert noise_other_seed noise.params $inputs {+seed=2}]
report noise_other_seed [expr {[llength $other] == 1000 && $other ne $noisy}] "the codes are the same"

# SAMPLED THERMAL NOISE
# kT/C alone at 27 C on 625.5 fF a side gives 115.1 uV rms of plate difference; an input one
# sigma above the transition of code 128 reads 128 in 84.1 % of the conversions.
fraction_case ktc ktc.params [expr {sqrt(2 * 1.380649e-23 * 300.15 / 625.5e-15)}]

# MISMATCH
# 10 % units move some centres off their codes, and the same seed draws the same array.
set drawn [convert mismatch large_mismatch.params $centre_inputs]
set moved 0
foreach code $drawn want $centre_codes {
    if {$code != $want} {
        incr moved
    }
}
report mismatch_moves_codes [expr {[llength $drawn] == 256 && $moved > 0}] "no code moved"
dc_case mismatch_off large_mismatch.params $centre_inputs $centre_codes {+mismatch=0}
set again [convert mismatch_same_seed large_mismatch.params $centre_inputs]
report mismatch_same_seed [expr {[llength $drawn] == 256 && $again eq $drawn}] "the codes differ"
set other [convert mismatch_other_seed large_mismatch.params $centre_inputs {+seed=2}]
report mismatch_other_seed [expr {[llength $other] == 256 && $other ne $drawn}] "the codes are the same"

# BROKEN INPUTS
set dc [write_inputs broken_run {0.0}]
set codes [file join $work broken.codes]
proc with_params {params} {
    global cases dc codes
    return [list +params=[file join $cases $params] +codes=$codes +dc=$dc]
}
failing_case missing_file [with_params absent.params] "cannot open the parameter file"
failing_case no_params_plusarg [list +codes=$codes +dc=$dc] "no parameter file given"
failing_case garbled_value [with_params garbled_value.params] "not a decimal number: '2.17f'"
failing_case garbled_line [with_params garbled_line.params] "is not of the form name = value"
failing_case empty_value [with_params empty_value.params] "is not of the form name = value"
failing_case repeated_key [with_params repeated_key.params] "repeats the key 'unit_ff'"
failing_case unknown_key [with_params unknown_key.params] "unknown key 'top_parasitic_pf'"
failing_case missing_key [with_params missing_key.params] "lacks the key 'track_tau2_ns_per_v2'"
failing_case missing_tau4 [with_params missing_tau4.params] "lacks the key 'track_tau4_ns_per_v4'"
failing_case empty_file [with_params empty.params] "lacks the key 'offset_mv'"
failing_case fractional_count [with_params fractional_count.params] "is not a whole count"
failing_case zero_unit [with_params zero_unit.params] "unit_ff = 0 is out of range"
failing_case garbled_switch [concat [with_params ideal.params] +noise=2] "+noise must be 0 or 1"
failing_case below_absolute_zero [with_params below_absolute_zero.params] "temperature_c = -274 is out of range"
failing_case garbled_offset [concat [with_params ideal.params] +offset_mv=7.5mV] "+offset_mv is not a decimal number"

set garbled_dc [file join $work garbled.dc]
set channel [open $garbled_dc w]
puts $channel "0.1\n0,2\n"
close $channel
failing_case garbled_dc_list [list +params=[file join $cases ideal.params] +codes=$codes +dc=$garbled_dc] \
    "line 2 is not a decimal number: '0,2'"
failing_case missing_dc_list [list +params=[file join $cases ideal.params] +codes=$codes +dc=$work/absent.dc] \
    "cannot open the input list"
failing_case two_stimuli [concat [with_params ideal.params] +sine_vppd=2 +bin=127 +samples=256] "give either"
failing_case no_stimulus [list +params=[file join $cases ideal.params] +codes=$codes] "give either"
failing_case bin_too_high [list +params=[file join $cases ideal.params] +codes=$codes \
                               +sine_vppd=2 +bin=128 +samples=256] "+bin must lie below"

puts "model cases: $passed passed, $failed failed"
exit [expr {$failed > 0}]
