set cases tests/cases/figures
set channel [open $cases/expected.txt r]
set passed 0
set failed 0

foreach line [split [read $channel] "\n"] {
    if {[string trim $line] eq ""} {
        continue
    }
    lassign $line bench log expected
    set status [catch {exec tclsh benches/figures.tcl $bench $cases/$log 2>@1} output]
    if {$expected eq "fail"} {
        set good [expr {$status != 0}]
    } else {
        set good [expr {$status == 0 && [regexp {^\S+ = (\S+)$} $output -> value]
                        && abs($value - $expected) < 1e-9}]
    }
    if {$good} {
        incr passed
    } else {
        incr failed
        puts "FAIL $bench $log: expected $expected, got: $output"
    }
}
close $channel

puts "figures: $passed passed, $failed failed"
exit [expr {$failed > 0}]
