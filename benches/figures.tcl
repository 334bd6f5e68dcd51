proc fail {message} {
    puts stderr "figures: $message"
    exit 1
}

# A figure that cannot be worked out raises an error, which MAIN prints as that figure failed.
proc reject {message} {
    error $message
}

# VALUES
# Every "name = value" pair in the log, as a dict of lists so that repeats can be told apart.
proc read_values {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text "\n"] {
        foreach {whole name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line] {
            dict lappend values $name $value
        }
    }
    return $values
}

proc number {values name} {
    if {![dict exists $values $name]} {
        reject "$name was not printed"
    }
    set found [dict get $values $name]
    if {[llength $found] != 1} {
        reject "$name was printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value] || abs(double($value)) > 1e300} {
        reject "$name is not a finite decimal number: $value"
    }
    return $value
}

proc count {values name} {
    set value [number $values $name]
    if {$value != round($value) || $value < 0} {
        reject "$name is not a count: $value"
    }
    return [expr {int(round($value))}]
}

proc code {values name} {
    set value [number $values $name]
    if {$value != round($value) || $value < 0 || $value > 255} {
        reject "$name is not a code from 0 to 255: $value"
    }
    return [expr {int(round($value))}]
}

# Names NAME_0, NAME_1 and so on must stop exactly at the given count.
proc none_beyond {values prefix first} {
    foreach name [dict keys $values] {
        if {[regexp "^${prefix}_(\\d+)\$" $name -> index] && $index >= $first} {
            reject "$name was printed, beyond the expected ${prefix}_[expr {$first - 1}]"
        }
    }
}

# FIGURES
# Largest code error of the eight DC inputs.
proc error_lsb {values} {
    set worst -1
    for {set k 0} {$k < 8} {incr k} {
        set error [expr {abs([code $values code_$k] - [code $values ideal_$k])}]
        if {$error > $worst} {
            set worst $error
        }
    }
    if {[dict exists $values code_8]} {
        reject "more than eight codes were printed"
    }
    return $worst
}

# Largest minus smallest of the twelve codes counted from the first VALID.
proc code_spread {values} {
    set codes {}
    for {set k 1} {$k <= 12} {incr k} {
        lappend codes [code $values code_$k]
    }
    if {[dict exists $values code_0] || [dict exists $values code_13]} {
        reject "codes other than code_1 to code_12 were printed"
    }
    set sorted [lsort -integer $codes]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Slower of the two timed decisions.
proc delay_ns {values} {
    set rise [number $values delay_rise_ns]
    set fall [number $values delay_fall_ns]
    if {$rise <= 0 || $fall <= 0} {
        reject "a decision delay is not positive: rise $rise ns, fall $fall ns"
    }
    return [expr {max($rise, $fall)}]
}

# Largest difference between the model's codes and the transistors' on the eight DC inputs.
proc difference_lsb {values} {
    set largest -1
    for {set k 0} {$k < 8} {incr k} {
        set difference [expr {abs([code $values model_$k] - [code $values transistor_$k])}]
        if {$difference > $largest} {
            set largest $difference
        }
    }
    if {[dict exists $values model_8] || [dict exists $values transistor_8]} {
        reject "more than eight codes were printed"
    }
    return $largest
}

# OPERATING POINTS OF THE CONVERT BENCH
# Comparator common mode at the eight clock edges of each of the eight counted conversions.
proc common_modes {values} {
    set modes {}
    for {set k 0} {$k < 8} {incr k} {
        set edges [count $values edges_$k]
        if {$edges != 8} {
            reject "conversion $k has $edges comparator clock edges, not 8"
        }
        for {set j 1} {$j <= 8} {incr j} {
            lappend modes [number $values cm_${k}_$j]
        }
    }
    none_beyond $values edges 8
    foreach name [dict keys $values] {
        if {[regexp {^cm_(\d+)_(\d+)$} $name -> k j] && ($k >= 8 || $j < 1 || $j > 8)} {
            reject "$name was printed, outside eight edges of eight conversions"
        }
    }
    return $modes
}

proc cm_min_v {values} {
    return [tcl::mathfunc::min {*}[common_modes $values]]
}

proc cm_max_v {values} {
    return [tcl::mathfunc::max {*}[common_modes $values]]
}

# Smallest gap, over eight phase events, from the later of two crossings that must come first
# to the earlier of two that must follow. The crossings are in ps from the start of each event's
# window, and the four of one event must lie within 10 ns, or one of them belongs to another.
proc smallest_gap {values first second} {
    set smallest {}
    for {set k 0} {$k < 8} {incr k} {
        set times {}
        foreach name [concat $first $second] {
            set time [number $values ${name}_$k]
            if {$time <= 0} {
                reject "${name}_$k is not after the start of its window: $time ps"
            }
            dict set times $name $time
        }
        set all [dict values $times]
        set spread [expr {[tcl::mathfunc::max {*}$all] - [tcl::mathfunc::min {*}$all]}]
        if {$spread > 10000} {
            reject "the phase crossings of event $k lie $spread ps apart"
        }
        set done [tcl::mathfunc::max {*}[lmap name $first {dict get $times $name}]]
        set next [tcl::mathfunc::min {*}[lmap name $second {dict get $times $name}]]
        if {$smallest eq "" || $next - $done < $smallest} {
            set smallest [expr {$next - $done}]
        }
    }
    foreach name [concat $first $second] {
        none_beyond $values $name 8
    }
    return $smallest
}

# Input switches off to the first driver on, at the eight sampling instants.
proc order_ps {values} {
    return [smallest_gap $values {track_off track_b_off} {drive_on drive_b_on}]
}

# Last driver off to the input switches on, at the eight restarts of tracking that follow the
# counted VALIDs, read from 1 ns before each VALID.
proc release_ps {values} {
    return [smallest_gap $values {drive_off drive_b_off} {track_on track_b_on}]
}

# RECOVERY BENCH
# Four conversions: 10 % beyond the top and the bottom of the range, near mid-scale, and the
# first after power-down. A fifth VALID would come from the conversion that PD cut.
proc recovery_code {values k} {
    set valids [count $values valids]
    if {$valids != 4} {
        reject "VALID rose $valids times, not 4"
    }
    if {[dict exists $values code_0]} {
        reject "code_0 was printed, and the codes start at code_1"
    }
    none_beyond $values code 5
    return [code $values code_$k]
}

proc overrange_high_code {values} {
    set ideal [number $values ideal_1]
    if {$ideal <= 255} {
        reject "the first input is not beyond the top of the range: ideal code $ideal"
    }
    return [recovery_code $values 1]
}

proc overrange_low_code {values} {
    set ideal [number $values ideal_2]
    if {$ideal >= 0} {
        reject "the second input is not beyond the bottom of the range: ideal code $ideal"
    }
    return [recovery_code $values 2]
}

proc overrange_next_error_lsb {values} {
    return [expr {abs([recovery_code $values 3] - [code $values ideal_3])}]
}

proc pd_next_error_lsb {values} {
    return [expr {abs([recovery_code $values 4] - [code $values ideal_4])}]
}

# Analog supply current in power-down: VDD less the logic branch and the bench's output loads,
# plus VREF. Sources that deliver current read negative, and the two probes read what they pass.
proc pd_current_ua {values} {
    foreach name {supply_pd reference_pd} {
        if {[number $values $name] >= 0} {
            reject "$name is not a delivered current: [number $values $name] A"
        }
    }
    foreach name {logic_pd loads_pd} {
        if {[number $values $name] < 0} {
            reject "$name flows the wrong way: [number $values $name] A"
        }
    }
    set current [expr {-[number $values supply_pd] - [number $values logic_pd]
                       - [number $values loads_pd] - [number $values reference_pd]}]
    if {$current <= 0} {
        reject "the analog blocks would deliver current: $current A"
    }
    return [expr {$current * 1e6}]
}

proc pd_clock_buffer_ua {values} {
    set current [number $values clock_copy_pd]
    if {$current >= 0} {
        reject "clock_copy_pd is not a delivered current: $current A"
    }
    return [expr {-$current * 1e6}]
}

# DECISION at the end of power-down. It must have been high when PD was asserted, or the latch's
# reset is not shown.
proc pd_decision_v {values} {
    set supply [number $values supply]
    set before [number $values decision_before_pd]
    if {$supply <= 0 || $before < $supply / 2} {
        reject "DECISION was not high when PD was asserted: $before V with VDD at $supply V"
    }
    return [number $values decision_end_pd]
}

# MAIN
# Every figure of the bench is printed, one that cannot be worked out as failed with the reason on
# stderr, and the script then exits 1.
set figures {
    convert {error_lsb cm_min_v cm_max_v order_ps release_ps}
    ripple code_spread
    decision delay_ns
    agreement difference_lsb
    recovery {overrange_high_code overrange_low_code overrange_next_error_lsb pd_next_error_lsb
              pd_current_ua pd_clock_buffer_ua pd_decision_v}
}
if {[llength $argv] < 1 || [llength $argv] > 2 || ![dict exists $figures [lindex $argv 0]]} {
    fail "usage: tclsh benches/figures.tcl [join [dict keys $figures] |] \[LOG\]"
}
if {[llength $argv] == 2} {
    set log [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
} else {
    fail "no log given and SIGNOFF_DIR is not set"
}
set values [read_values $log]
set status 0
foreach figure [dict get $figures [lindex $argv 0]] {
    if {[catch {$figure $values} result]} {
        puts "$figure = failed"
        puts stderr "figures: $figure: $result"
        set status 1
    } else {
        puts "$figure = [format %.6g $result]"
    }
}
exit $status
