set cases tests/cases/figures
set channel [open $cases/expected.txt r]
set passed 0
set failed 0

# Each line names a bench, a log, one figure and its value, or "fail" where the figure must not
# come out as a number and the script must exit non-zero.
foreach line [split [read $channel] "\n"] {
    if {[string trim $line] eq ""} {
        continue
    }
    lassign $line bench log figure expected
    set status [catch {exec tclsh benches/figures.tcl $bench $cases/$log 2>/dev/null} output]
    set printed {}
    foreach {whole name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict lappend printed $name $value
    }
    set found [expr {[dict exists $printed $figure] ? [dict get $printed $figure] : {}}]
    if {$expected eq "fail"} {
        set good [expr {$status != 0 && ![string is double -strict $found]}]
    } else {
        set good [expr {[llength $found] == 1 && [string is double -strict $found]
                        && abs($found - $expected) <= 1e-9 * max(1.0, abs($expected))}]
    }
    if {$good} {
        incr passed
    } else {
        incr failed
        puts "FAIL $bench $log $figure: expected $expected, got: $output"
    }
}
close $channel

puts "figures: $passed passed, $failed failed"
exit [expr {$failed > 0}]
