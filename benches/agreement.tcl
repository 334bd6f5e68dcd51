set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches deck.tcl]

if {[llength $argv] != 0} {
    fail "usage: tclsh benches/agreement.tcl (inside a sign-off command bench)"
}
set folder [signoff_folder]
set vref [corner_parameter VREF]

# BLOCK RUNS
run_command "block runs" [file join $folder blocks.log] \
    tclsh [file join $root model blocks.tcl] [file join $folder params.txt]

# TRANSISTORS
# The convert deck itself, on the corner's netlists, so both sides see exactly its inputs.
set convert [file join $root benches convert.sp]
set transistors [file join $folder transistors]
file mkdir $transistors
write_deck [file join $transistors run.sp] "Caurel agreement: the convert deck on transistors" $convert
run_ngspice $transistors run.sp

# MODEL
# The transistor run has neither mismatch nor noise, so the model runs without its draws.
set inputs {}
foreach code [deck_codes $convert] {
    lappend inputs [format %.9f [expr {($code - 127.5) * 2.0 * $vref / 256}]]
}
write_file [file join $folder inputs.txt] "[join $inputs \n]\n"
run_command "model" [file join $folder model.log] \
    [file join $root build model caurel_model] +params=[file join $folder params.txt] \
    +dc=[file join $folder inputs.txt] +codes=[file join $folder model_codes.txt] \
    +noise=0 +mismatch=0 +vref=$vref

# FIGURE
set transistor_codes [dict create]
foreach {whole k code} [regexp -all -inline -line {^code_(\d+) = (\S+)} [read_file [file join $transistors run.log]]] {
    dict set transistor_codes $k $code
}
set model_codes [split [string trim [read_file [file join $folder model_codes.txt]]] "\n"]
if {[llength $model_codes] != [llength $inputs]} {
    fail "the model wrote [llength $model_codes] codes for [llength $inputs] inputs"
}
set lines {}
for {set k 0} {$k < [llength $inputs]} {incr k} {
    set transistor [expr {[dict exists $transistor_codes $k] ? [dict get $transistor_codes $k] : "missing"}]
    lappend lines "transistor_$k = $transistor" "model_$k = [lindex $model_codes $k]"
}
write_file [file join $folder agreement.log] "[join $lines \n]\n"
puts [join $lines \n]
run_command "difference" "" tclsh [file join $root benches figures.tcl] agreement [file join $folder agreement.log]
