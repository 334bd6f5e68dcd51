source [file join [file dirname [info script]] .. model fits.tcl]

proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {fits::read_text $path} text]} {
        fail $text
    }
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SIGN-OFF ENVIRONMENT
proc signoff_folder {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set; run this as a sign-off command bench"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} {
            fail "$name names no readable file: $::env($name)"
        }
    }
    return $::env(SIGNOFF_DIR)
}

proc corner_parameter {name} {
    set variable SIGNOFF_$name
    if {![info exists ::env($variable)] || ![string is double -strict $::env($variable)]} {
        fail "$variable is not set to a number"
    }
    return $::env($variable)
}

# DECKS
# Project files are inlined with their relative includes resolved and $ROOT filled in, because
# ngspice expands neither in a d_cosim model line.
proc inline {path} {
    set folder [file dirname [file normalize $path]]
    set lines {}
    foreach line [split [read_file $path] "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> included]
                && [file pathtype $included] eq "relative"} {
            lappend lines "* from $included" [inline [file join $folder $included]]
        } else {
            lappend lines [string map [list {$ROOT} $::root] $line]
        }
    }
    return [join $lines "\n"]
}

# Title, the corner's header and cells, the kit's standard cells, then the deck without its title.
proc write_deck {path title deck} {
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $cells]} {
        fail "cannot read the kit's standard cells: $cells"
    }
    set body [join [lrange [split [inline $deck] "\n"] 1 end] "\n"]
    write_file $path [join [list $title ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" ".include $cells" $body] "\n"]\n
}

# Codes of the convert deck's inputs, from its parameter line.
proc deck_codes {deck} {
    set codes {}
    for {set k 0} {$k < 8} {incr k} {
        if {![regexp -line "^\\.param .*\\mcode$k=(\\d+)" [read_file $deck] -> code]} {
            fail "$deck sets no code$k"
        }
        lappend codes $code
    }
    return $codes
}

# RUNS
proc run_command {what log args} {
    if {$log eq ""} {
        set status [catch {exec {*}$args >@ stdout 2>@ stderr}]
    } else {
        set status [catch {exec {*}$args > $log 2>@1}]
    }
    if {$status} {
        fail "$what failed[expr {$log eq "" ? "" : " (see $log)"}]"
    }
}

# One thread and the kit's compiled models, from a start-up file of the run's own. A model that
# did not load is only a warning to ngspice, which then runs without the device.
proc run_ngspice {folder deck} {
    if {[catch {fits::kit_osdi $::env(PDK_ROOT)} osdi]} {
        fail $osdi
    }
    fits::write_spiceinit $folder $osdi
    set log [file join $folder [file rootname $deck].log]
    set ::env(SPICE_USERINIT_DIR) $folder
    set status [catch {exec ngspice -b [file join $folder $deck] > $log 2>@1}]
    set faults [fits::log_faults $log]
    if {$status || [llength $faults] > 0} {
        fail "ngspice failed on $deck: [lindex $faults 0] (see $log)"
    }
    return $log
}
