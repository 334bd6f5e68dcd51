namespace eval reports {}

proc reports::read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc reports::number {text} {
    expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
          && ![string match -nocase *inf* $text]}
}

# TIMING
# A corner report holds OpenSTA's report_checks -format end for max and min paths, then
# report_worst_slack -max and -min. Every group must have a row, and the worst row of each
# kind must equal report_worst_slack, which is written last and so also marks a whole file.
proc reports::corner_slacks {path} {
    set kinds {max_delay/setup setup min_delay/hold hold}
    set number {-?[0-9]+\.[0-9]+}
    set check ""
    set group_rows 0
    set least [dict create]
    set worst [dict create]
    foreach line [split [read_text $path] "\n"] {
        set line [string trimright $line]
        if {[regexp {^(max_delay/setup|min_delay/hold) group \S} $line -> kind]} {
            if {$check ne "" && $group_rows == 0} {
                error "$path: group without rows before '$line'"
            }
            if {[dict size $worst] > 0} {
                error "$path: group after the worst slack lines '$line'"
            }
            set check [dict get $kinds $kind]
            set group_rows 0
        } elseif {[regexp {^worst slack (max|min) (.*)$} $line -> type value]} {
            if {![number $value]} {
                error "$path: unparsable worst slack line '$line'"
            }
            set worst_check [expr {$type eq "max" ? "setup" : "hold"}]
            if {[dict exists $worst $worst_check]} {
                error "$path: worst $type slack given twice"
            }
            dict set worst $worst_check $value
        } elseif {[regexp {\((MET|VIOLATED)\)$} $line]} {
            if {![regexp "^\\S.*\\s($number)\\s+($number)\\s+($number) \\((MET|VIOLATED)\\)\$" \
                      $line -> required actual slack state]} {
                error "$path: unparsable slack line '$line'"
            }
            if {$check eq "" || [dict size $worst] > 0} {
                error "$path: slack line outside a group '$line'"
            }
            if {($state eq "MET" && $slack < 0) || ($state eq "VIOLATED" && $slack > 0)} {
                error "$path: slack $slack marked $state"
            }
            incr group_rows
            if {![dict exists $least $check] || $slack < [dict get $least $check]} {
                dict set least $check $slack
            }
        } elseif {!($line eq "" || [regexp {^-+$} $line] || [regexp {^\s+Required\s+Actual$} $line]
                    || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line])} {
            error "$path: unexpected line '$line'"
        }
    }
    if {$check eq ""} {
        error "$path: no timing groups"
    }
    if {$group_rows == 0} {
        error "$path: last group has no rows"
    }
    foreach check {setup hold} {
        if {![dict exists $least $check]} {
            error "$path: no $check paths"
        }
        if {![dict exists $worst $check]} {
            error "$path: no worst $check slack line (report cut short?)"
        }
        if {abs([dict get $least $check] - [dict get $worst $check]) > 1e-9} {
            error "$path: worst $check row [dict get $least $check] differs from worst slack [dict get $worst $check]"
        }
    }
    return $least
}

# Worst setup and hold slack over the corners' reports, with the corner that set each.
proc reports::worst_slacks {paths} {
    if {[llength $paths] == 0} {
        error "no corner reports"
    }
    set result [dict create]
    foreach path $paths {
        set slacks [corner_slacks $path]
        foreach check {setup hold} {
            set slack [dict get $slacks $check]
            if {![dict exists $result $check] || $slack < [dict get $result $check]} {
                dict set result $check $slack
                dict set result ${check}_report $path
            }
        }
    }
    return $result
}

# ROUTE
# The detailed router lists each violation as a 'violation type:' line followed by its
# sources and box; a clean route leaves the file empty.
proc reports::drc_count {path} {
    set count 0
    set expect header
    foreach line [split [read_text $path] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            if {$expect eq "bbox"} {
                error "$path: violation without a box before '$line'"
            }
            incr count
            set expect bbox
        } elseif {[regexp {^\s+srcs:} $line] && $count > 0} {
            continue
        } elseif {[regexp {^\s+bbox = \(.*\) - \(.*\) on Layer \S+$} $line] && $count > 0} {
            set expect header
        } else {
            error "$path: unexpected line '$line'"
        }
    }
    if {$expect eq "bbox"} {
        error "$path: last violation has no box (report cut short?)"
    }
    return $count
}

# check_antennas writes a 'Net:' block for each violating net and nothing for a clean one.
proc reports::antenna_count {path} {
    set count 0
    foreach line [split [read_text $path] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^Net: \S} $line]} {
            incr count
        } elseif {![regexp {^\s} $line]} {
            error "$path: unexpected line '$line'"
        }
    }
    return $count
}

# The route log's last router and antenna summaries, which the reports must agree with.
proc reports::route_log_counts {path} {
    set drc ""
    set antenna ""
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $line -> value]} {
            set drc $value
        } elseif {[regexp {\[INFO ANT-0002\] Found (\S+) net violations\.$} $line -> value]} {
            set antenna $value
        }
    }
    foreach {name value} [list router $drc antenna $antenna] {
        if {$value eq ""} {
            error "$path: no $name summary"
        }
        if {![string is integer -strict $value] || $value < 0} {
            error "$path: unparsable $name count '$value'"
        }
    }
    return [dict create drc $drc antenna $antenna]
}

proc reports::violations {drc_report antenna_report route_log} {
    set drc [drc_count $drc_report]
    set antenna [antenna_count $antenna_report]
    set summary [route_log_counts $route_log]
    if {$drc != [dict get $summary drc]} {
        error "$drc_report lists $drc violations, $route_log says [dict get $summary drc]"
    }
    if {$antenna != [dict get $summary antenna]} {
        error "$antenna_report lists $antenna nets, $route_log says [dict get $summary antenna]"
    }
    return [expr {$drc + $antenna}]
}

# POWER
# OpenSTA's report_activity_annotation, then report_power. Every pin must take its activity
# from the simulation, because a default activity would make the figure a guess.
proc reports::power_mw {path} {
    set total ""
    set annotated ""
    set unannotated ""
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {[regexp {^(vcd|saif)\s+(\S+)$} $line -> source value]} {
            set annotated $value
        } elseif {[regexp {^unannotated\s+(\S+)$} $line -> value]} {
            set unannotated $value
        } elseif {[regexp {^Total\s} $line]} {
            if {$total ne ""} {
                error "$path: two total lines"
            }
            if {![regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$} $line \
                      -> internal switching leakage total]
                || ![number $total] || $total < 0} {
                error "$path: unparsable total line '$line'"
            }
        }
    }
    if {$total eq ""} {
        error "$path: no total power line"
    }
    if {![string is integer -strict $annotated] || $annotated <= 0} {
        error "$path: no pins annotated from the simulation"
    }
    if {$unannotated ne "0"} {
        error "$path: [expr {$unannotated eq "" ? "no annotation summary" : "$unannotated pins without simulated activity"}]"
    }
    return [expr {$total * 1e3}]
}
