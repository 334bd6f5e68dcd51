set cases [file normalize [file dirname [info script]]]
source [file join $cases .. .. .. flow reports.tcl]

# The report files here are short excerpts cut from, or typed to the format of, the reports
# that OpenSTA 3.1.0, the detailed router and check_antennas wrote in this project's own runs
# of flow/flow.tcl. The timing excerpts come from a rerun of its corner scripts with
# -group_path_count 2, the router violations from a scratch detailed route stopped after its
# first iteration, and the antenna nets from a scratch check of the routed block with its
# antenna ratios lowered on purpose. The route log with violations and the counts in the
# unannotated power report are typed.

set passed 0
set failed 0

proc case {name script expected} {
    global cases passed failed
    set status [catch {uplevel #0 [list cd $cases]; uplevel #0 $script} result]
    if {$expected eq "fail"} {
        set good [expr {$status != 0}]
    } elseif {$status != 0} {
        set good 0
    } elseif {[llength $expected] > 1} {
        set good [expr {[dict size $result] == [dict size $expected]}]
        dict for {key value} $expected {
            if {![dict exists $result $key] || [dict get $result $key] ne $value} {
                set good 0
            }
        }
    } else {
        set good [expr {abs($result - $expected) < 1e-9}]
    }
    if {$good} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: expected $expected, got $result"
    }
}

# SLACK OF ONE CORNER
case "slow corner" {reports::corner_slacks timing_slow.rpt} {setup 0.329 hold 0.296}
case "fast corner" {reports::corner_slacks timing_fast.rpt} {setup 0.976 hold 0.125}
case "empty report" {reports::corner_slacks empty.rpt} fail
case "truncated report" {reports::corner_slacks timing_truncated.rpt} fail
case "unparsable slack line" {reports::corner_slacks timing_garbled.rpt} fail
case "no paths" {reports::corner_slacks timing_no_paths.rpt} fail
case "missing report" {reports::corner_slacks timing_missing.rpt} fail

# WORST OF TWO CORNERS
# Setup is worse at slow and hold at fast, so each order puts one worst first and one last.
case "slow then fast, setup" {dict get [reports::worst_slacks {timing_slow.rpt timing_fast.rpt}] setup} 0.329
case "slow then fast, hold" {dict get [reports::worst_slacks {timing_slow.rpt timing_fast.rpt}] hold} 0.125
case "fast then slow, setup" {dict get [reports::worst_slacks {timing_fast.rpt timing_slow.rpt}] setup} 0.329
case "fast then slow, hold" {dict get [reports::worst_slacks {timing_fast.rpt timing_slow.rpt}] hold} 0.125
case "one corner truncated" {reports::worst_slacks {timing_slow.rpt timing_truncated.rpt}} fail
case "no corners" {reports::worst_slacks {}} fail

# ROUTE VIOLATIONS
case "router report with violations" {reports::drc_count route_drc_violations.rpt} 3
case "clean router report" {reports::drc_count empty.rpt} 0
case "truncated router report" {reports::drc_count route_drc_truncated.rpt} fail
case "router report of another kind" {reports::drc_count timing_slow.rpt} fail
case "antenna report with violations" {reports::antenna_count antennas_violations.log} 2
case "clean antenna report" {reports::antenna_count empty.rpt} 0
case "route log, clean" {reports::route_log_counts route_log_clean.log} {drc 0 antenna 0}
case "route log, violations" {reports::route_log_counts route_log_violations.log} {drc 3 antenna 2}
case "truncated route log" {reports::route_log_counts route_log_truncated.log} fail
case "violations" {
    reports::violations route_drc_violations.rpt antennas_violations.log route_log_violations.log
} 5
case "no violations" {reports::violations empty.rpt empty.rpt route_log_clean.log} 0
case "reports disagree with the log" {
    reports::violations empty.rpt empty.rpt route_log_violations.log
} fail
case "missing router report" {
    reports::violations route_drc_missing.rpt empty.rpt route_log_clean.log
} fail

# POWER
case "power" {reports::power_mw power.rpt} 0.1206246
case "empty power report" {reports::power_mw empty.rpt} fail
case "unparsable total" {reports::power_mw power_garbled.rpt} fail
case "pins without simulated activity" {reports::power_mw power_unannotated.rpt} fail

puts "flow reports: $passed passed, $failed failed"
exit [expr {$failed > 0}]
