set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches deck.tcl]

# The test tone, 2.0 Vppd near Nyquist, and the offset of the second record (three sigma of the
# design's offset).
set samples 1024
set tone_bin 509
set amplitude_vppd 2.0
set stressed_offset_mv 7.5
set seed 1

if {[llength $argv] != 0} {
    fail "usage: tclsh model/model.tcl (inside a sign-off command bench)"
}
set folder [signoff_folder]
set vref [corner_parameter VREF]
set params [file join $folder params.txt]

# BLOCK RUNS
run_command "block runs" [file join $folder blocks.log] tclsh [file join $root model blocks.tcl] $params
puts [string trim [read_file [file join $folder blocks.log]]]

# RECORDS
# One at the corner's own offset (codes.txt) and one at the stressed offset.
proc record {name args} {
    global root folder params samples tone_bin amplitude_vppd seed vref
    set codes [file join $folder $name.txt]
    run_command "model ($name)" [file join $folder $name.log] [file join $root build model caurel_model] \
        +params=$params +codes=$codes +seed=$seed +noise=1 +mismatch=1 +vref=$vref \
        +sine_vppd=$amplitude_vppd +bin=$tone_bin +samples=$samples {*}$args
    if {[catch {exec python3 [file join $root model sndr.py] $codes --bin $tone_bin} figures]} {
        fail "SNDR of $name failed: $figures"
    }
    return $figures
}

puts "tone_bin = $tone_bin"
puts [record codes]
regexp -line {^sndr_db = (\S+)$} [record codes_offset +offset_mv=$stressed_offset_mv] -> sndr_offset
if {![info exists sndr_offset]} {
    fail "the SNDR at $stressed_offset_mv mV printed no sndr_db"
}
puts "sndr_offset_db = $sndr_offset"
