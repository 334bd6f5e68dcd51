set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]

proc fail {reason} {
    puts stderr "flow: $reason"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[file tail [lindex $args 0]] failed, see $log"
    }
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_figure {description script} {
    if {[catch {uplevel 1 $script} value]} {
        fail "$description: $value"
    }
    return $value
}

# OpenSTA prints warnings and goes on, so a name that matched nothing would pass unseen.
proc require_clean_log {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp {^(Warning|Error)} $line]} {
            fail "[file tail $log]: $line"
        }
    }
}

# SETUP
if {[llength $argv] > 1} {
    fail "usage: tclsh flow/flow.tcl ?WORK_FOLDER?"
}
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build flow]}]]
foreach variable {FLOW_HOME PDK_ROOT} {
    if {![info exists env($variable)] || ![file isdirectory $env($variable)]} {
        fail "$variable is not set to a folder"
    }
}
foreach tool {make sta iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool $tool"
    }
}
set kit_lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set libraries [dict create \
    slow [file join $kit_lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $kit_lib sg13g2_stdcell_fast_1p32V_m40C.lib] \
    typical [file join $kit_lib sg13g2_stdcell_typ_1p20V_25C.lib]]
set kit_verilog [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set cell_models [list [file join $kit_verilog sg13g2_udp.v] [file join $kit_verilog sg13g2_stdcell.v]]
foreach path [concat [dict values $libraries] $cell_models] {
    if {![file isfile $path]} {
        fail "missing kit file $path"
    }
}
set sdc [file join $root flow sar_control.sdc]

set orfs [file join $work orfs]
set timing [file join $work timing]
set power [file join $work power]
set scratch [file join $work tmp]
foreach folder [list $orfs $timing $power $scratch] {
    file delete -force $folder
    file mkdir $folder
}

# Yosys keeps a Liberty cache under TMPDIR and OpenROAD's image writer a runtime folder under
# XDG_RUNTIME_DIR (else /tmp), so both are pointed into the work folder.
file attributes $scratch -permissions 0700
set env(TMPDIR) $scratch
set env(XDG_RUNTIME_DIR) $scratch

# Yosys drives yosys-abc through a pipe, and with TERM unset or dumb, as in CI's empty
# environment, both wait on each other for good. A known terminal type avoids it (note on the
# ABC pipe hang).
set env(TERM) xterm

# ORFS FLOW
set started [clock seconds]
run [file join $work orfs.log] make -j 1 -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$orfs NUM_CORES=2
puts "flow: ORFS ran for [expr {[clock seconds] - $started}] s, logs in $orfs/logs"

set tail [file join ihp-sg13g2 sar_control base]
set results [file join $orfs results $tail]
set reports [file join $orfs reports $tail]
set logs [file join $orfs logs $tail]
set netlist [file join $results 6_final.v]
set parasitics [file join $results 6_final.spef]
foreach path [list $netlist $parasitics] {
    if {![file isfile $path]} {
        fail "the flow wrote no [file tail $path]"
    }
}

# ROUTE VIOLATIONS
set violations [read_figure "route reports" {
    reports::violations [file join $reports 5_route_drc.rpt] \
        [file join $reports drt_antennas.log] [file join $logs 5_2_route.log]
}]
puts "violations = $violations"

# TIMING
# One corner a session, as sign-off does, with the derate set here rather than in the SDC.
set design "read_verilog $netlist
link_design sar_control
read_sdc $sdc
set_propagated_clock \[all_clocks\]
read_spef $parasitics
"
set corner_reports {}
foreach corner {slow fast} {
    set report [file join $timing $corner.rpt]
    set paths [file join $timing ${corner}_paths.rpt]
    write_file [file join $timing $corner.tcl] "read_liberty [dict get $libraries $corner]
$design
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
check_setup -verbose
report_checks -path_delay max -format end -digits 3 > $report
report_checks -path_delay min -format end -digits 3 >> $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $paths
report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
"
    set log [file join $timing $corner.log]
    run $log sta -no_init -no_splash -threads 1 -exit [file join $timing $corner.tcl]
    require_clean_log $log
    lappend corner_reports $report
}
set slacks [read_figure "timing reports" {reports::worst_slacks $corner_reports}]
puts "setup_slack_ns = [dict get $slacks setup]"
puts "hold_slack_ns = [dict get $slacks hold]"

# WORKLOAD SIMULATION
# The routed netlist converts continuously with a seeded decision every cycle, and the
# testbench checks every code against the decisions it gave.
set vcd [file join $power workload.vcd]
run [file join $power compile.log] iverilog -g2012 -o [file join $power workload.vvp] \
    -s workload_tb [file join $root flow workload_tb.sv] $netlist {*}$cell_models
run [file join $power workload.log] vvp -n [file join $power workload.vvp] +vcd=$vcd
if {![file isfile $vcd] || [file size $vcd] == 0} {
    fail "the workload simulation wrote no VCD"
}

# POWER
set report [file join $power power.rpt]
write_file [file join $power power.tcl] "read_liberty [dict get $libraries typical]
$design
read_vcd -scope workload_tb/dut $vcd
report_activity_annotation > $report
report_power -digits 6 >> $report
"
set log [file join $power power.log]
run $log sta -no_init -no_splash -threads 1 -exit [file join $power power.tcl]
require_clean_log $log
set power_mw [read_figure "power report" {reports::power_mw $report}]
puts "power_mw = [format %.4f $power_mw]"
