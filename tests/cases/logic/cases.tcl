set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set cases [file join $root tests cases logic]
set work [file join $root build logic cases]
file delete -force $work
file mkdir $work

set passed 0
set failed 0
set sources {benches/logic_tb.sv model/analog_model.sv model/caurel_model.sv rtl/sar_control.sv benches/reset_tb.sv}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A stand-in bench prints a stored log and exits with a given status, or kills itself.
proc stand_in {path log status} {
    global cases
    if {$status eq "killed"} {
        set ending {kill -SEGV $$}
    } else {
        set ending "exit $status"
    }
    write_file $path "#!/bin/sh\ncat '[file join $cases $log]'\n$ending\n"
    file attributes $path -permissions 0755
}

# Lays out a copy of the script with stand-ins for both benches, older sources and a stand-in
# vvp on the path, runs it and returns its exit status and output.
proc run_case {name logic_log logic_status reset_log reset_status {options {}}} {
    global root work sources
    set tree [file join $work $name]
    file mkdir [file join $tree benches] [file join $tree build logic] [file join $tree bin]
    file copy [file join $root benches logic.tcl] [file join $tree benches logic.tcl]
    set past [expr {[clock seconds] - 3600}]
    foreach source $sources {
        write_file [file join $tree $source] ""
        file mtime [file join $tree $source] $past
    }
    if {"missing_bench" ni $options} {
        stand_in [file join $tree build logic logic_tb] $logic_log $logic_status
    }
    write_file [file join $tree build logic reset_tb.vvp] ""
    stand_in [file join $tree bin vvp] $reset_log $reset_status
    if {"stale_bench" in $options} {
        file mtime [file join $tree rtl sar_control.sv] [expr {[clock seconds] + 60}]
    }

    set saved_path $::env(PATH)
    set ::env(PATH) "[file join $tree bin]:$saved_path"
    if {[info exists ::env(SIGNOFF_DIR)]} {
        unset ::env(SIGNOFF_DIR)
    }
    set arguments [list [file join $tree run]]
    if {"signoff_dir" in $options} {
        set ::env(SIGNOFF_DIR) [file join $tree signoff_run]
        set arguments {}
    }
    if {"no_folder" in $options} {
        set arguments {}
    }
    set status [catch {exec tclsh [file join $tree benches logic.tcl] {*}$arguments 2>@1} output]
    set ::env(PATH) $saved_path
    if {[info exists ::env(SIGNOFF_DIR)]} {
        unset ::env(SIGNOFF_DIR)
    }
    return [list $status $output]
}

# The expected result is "fail" or the two counts and the number of listed lines.
proc logic_case {name logic_log logic_status reset_log reset_status expected {options {}}} {
    global passed failed
    lassign [run_case $name $logic_log $logic_status $reset_log $reset_status $options] status output
    if {$expected eq "fail"} {
        set good [expr {$status != 0 && [regexp -line {^logic: } $output]
                        && ![regexp -line {^(failures|unknown_outputs) = } $output]}]
    } else {
        lassign $expected failures unknown listed
        set good [expr {$status == 0
                        && [regexp -all -line "^failures = $failures\$" $output] == 1
                        && [regexp -all -line "^unknown_outputs = $unknown\$" $output] == 1
                        && [regexp -all -line {^(FAIL |unknown output )} $output] == $listed}]
    }
    if {$good} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name: expected $expected, got status $status and: $output"
    }
}

logic_case clean clean.log 0 reset_clean.log 0 {0 0 0}
logic_case two_failures two_failures.log 0 reset_clean.log 0 {2 0 2}
logic_case three_unknown clean.log 0 reset_three.log 0 {0 3 3}
logic_case both_counts two_failures.log 0 reset_three.log 0 {2 3 5}
logic_case signoff_dir clean.log 0 reset_clean.log 0 {0 0 0} signoff_dir

logic_case count_mismatch count_mismatch.log 0 reset_clean.log 0 fail
logic_case no_failures_line no_failures_line.log 0 reset_clean.log 0 fail
logic_case repeated_count repeated_count.log 0 reset_clean.log 0 fail
logic_case garbled_count garbled_count.log 0 reset_clean.log 0 fail
logic_case no_checks no_checks.log 0 reset_clean.log 0 fail
logic_case empty_log empty.log 0 reset_clean.log 0 fail
logic_case time_out time_out.log 1 reset_clean.log 0 fail
logic_case crash clean.log killed reset_clean.log 0 fail
logic_case reset_no_count clean.log 0 reset_no_count.log 0 fail
logic_case reset_negative clean.log 0 reset_negative.log 0 fail
logic_case reset_empty clean.log 0 empty.log 0 fail
logic_case reset_crash clean.log 0 reset_clean.log 2 fail
logic_case missing_bench clean.log 0 reset_clean.log 0 fail missing_bench
logic_case stale_bench clean.log 0 reset_clean.log 0 fail stale_bench
logic_case no_folder clean.log 0 reset_clean.log 0 fail no_folder

puts "logic cases: $passed passed, $failed failed"
exit [expr {$failed > 0}]
