set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts "logic: $message"
    exit 1
}

if {[llength $argv] > 1} {
    fail "usage: tclsh benches/logic.tcl ?FOLDER? (default \$SIGNOFF_DIR)"
}
if {[llength $argv] == 1} {
    set folder [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "no run folder given and SIGNOFF_DIR is not set"
}
file mkdir $folder

# BUILT BENCHES
# A bench older than one of its sources would judge an old control, so it counts as not built.
set logic_bench [file join $root build logic logic_tb]
set reset_test [file join $root build logic reset_tb.vvp]
set logic_sources {benches/logic_tb.sv model/analog_model.sv model/caurel_model.sv rtl/sar_control.sv}
set reset_sources {benches/reset_tb.sv rtl/sar_control.sv}

proc require_built {binary sources} {
    global root
    if {![file exists $binary]} {
        fail "$binary is not built (make logic)"
    }
    foreach source $sources {
        set path [file join $root $source]
        if {![file exists $path]} {
            fail "source $source is missing"
        }
        if {[file mtime $path] > [file mtime $binary]} {
            fail "$binary is older than $source (make logic)"
        }
    }
}

require_built $logic_bench $logic_sources
require_built $reset_test $reset_sources

# Runs a bench into its log and returns the log, failing on a crash or a non-zero exit.
proc run_bench {name log command} {
    set status [catch {exec {*}$command >& $log} message options]
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set reason "exited with status [lindex $code 2]" }
            CHILDKILLED { set reason "was killed by [lindex $code 2]" }
            default     { set reason "could not run: $message" }
        }
        # The log is not echoed, because its count lines would read as figures.
        fail "the $name $reason, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# The single count that a bench prints under this name.
proc count {name text figure} {
    set values [regexp -all -inline -line "^$figure = (\\S+)\$" $text]
    if {[llength $values] != 2} {
        fail "the $name printed [expr {[llength $values] / 2}] lines of '$figure = N', not one"
    }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} {
        fail "the $name printed '$figure = $value', which is not a count"
    }
    return $value
}

# LOGIC BENCH
# Mismatch is off so that the ideal code is exact, and the seed is fixed.
set log [file join $folder logic_tb.log]
set text [run_bench "logic bench" $log [list $logic_bench \
    +params=[file join $root tests cases logic typical.params] +mismatch=0 +noise=0 +seed=1]]
set checks [count "logic bench" $text checks]
set failures [count "logic bench" $text failures]
set listed [regexp -all -line {^FAIL } $text]
if {$checks == 0} {
    fail "the logic bench made no check"
}
if {$listed != $failures} {
    fail "the logic bench listed $listed failures but counted $failures"
}
foreach line [split $text "\n"] {
    if {[string match "FAIL *" $line]} {
        puts $line
    }
}

# RESET TEST
set log [file join $folder reset_tb.log]
set text [run_bench "reset test" $log [list vvp -n $reset_test]]
set unknown [count "reset test" $text unknown_outputs]
foreach line [split $text "\n"] {
    if {[string match "unknown output *" $line]} {
        puts $line
    }
}

puts "logic bench: $checks checks"
puts "failures = $failures"
puts "unknown_outputs = $unknown"
