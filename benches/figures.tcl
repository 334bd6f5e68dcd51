proc fail {message} {
    puts stderr "figures: $message"
    exit 1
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
        fail "$name was not printed"
    }
    set found [dict get $values $name]
    if {[llength $found] != 1} {
        fail "$name was printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        fail "$name is not a number: $value"
    }
    return $value
}

proc code {values name} {
    set value [number $values $name]
    if {$value != round($value) || $value < 0 || $value > 255} {
        fail "$name is not a code from 0 to 255: $value"
    }
    return [expr {int(round($value))}]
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
        fail "more than eight codes were printed"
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
        fail "codes other than code_1 to code_12 were printed"
    }
    set sorted [lsort -integer $codes]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Slower of the two timed decisions.
proc delay_ns {values} {
    set rise [number $values delay_rise_ns]
    set fall [number $values delay_fall_ns]
    if {$rise <= 0 || $fall <= 0} {
        fail "a decision delay is not positive: rise $rise ns, fall $fall ns"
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
        fail "more than eight codes were printed"
    }
    return $largest
}

# MAIN
set figures {convert error_lsb ripple code_spread decision delay_ns agreement difference_lsb}
if {[llength $argv] < 1 || [llength $argv] > 2 || ![dict exists $figures [lindex $argv 0]]} {
    fail "usage: tclsh benches/figures.tcl convert|ripple|decision|agreement \[LOG\]"
}
if {[llength $argv] == 2} {
    set log [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
} else {
    fail "no log given and SIGNOFF_DIR is not set"
}
set figure [dict get $figures [lindex $argv 0]]
puts "$figure = [$figure [read_values $log]]"
