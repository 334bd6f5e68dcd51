namespace eval fits {
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1)}]

    # Keys of the model's parameter file, in the order they are written.
    variable parameter_keys {
        offset_mv noise_mv decision_delay_ns decision_overdrive_mv regeneration_tau_ns
        unit_ff unit_sigma_pct
        units_a6 units_a5 units_a4 units_a3 units_a2 units_a1 units_a0
        units_b6 units_b5 units_b4 units_b3 units_b2 units_b1 units_b0
        units_dummy_a units_dummy_b
        top_parasitic_ff track_offset_mv track_tau_ns track_tau2_ns_per_v2 track_tau4_ns_per_v4
        temperature_c
    }
    variable halves {a6 a5 a4 a3 a2 a1 a0 b6 b5 b4 b3 b2 b1 b0 dummy_a dummy_b}
}

proc fits::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

proc fits::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Value of a SPICE number with its scale suffix (25f, 1.15u, 2k, 1meg).
proc fits::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "$text is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Text of one subcircuit, from its .subckt line to its .ends line.
proc fits::subckt {text name} {
    set found {}
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            if {$found ne ""} {
                error "the netlist holds subcircuit $name twice"
            }
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[lindex $words 0] eq ".ends"} {
                set inside 0
                set found [join $lines "\n"]
                set lines {}
            }
        }
    }
    if {$found eq ""} {
        error "no complete subcircuit $name in the netlist"
    }
    return $found
}

# NGSPICE START-UP
# Runs outside signoff's deck runs get no start-up file, and ngspice then only warns about the
# kit's MOS models, whose device code is in these OSDI files.
proc fits::kit_osdi {pdk_root} {
    set paths {}
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi $model.osdi]
        if {![file readable $path]} {
            error "cannot read the kit's OSDI model $path"
        }
        lappend paths $path
    }
    return $paths
}

proc fits::write_spiceinit {folder osdi} {
    set lines {"set num_threads=1" "set ng_nomodcheck" "set numdgt=10"}
    foreach path $osdi {
        lappend lines "osdi $path"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines "\n"]
    close $channel
}

# NGSPICE LOGS

# Lines that void a run even when ngspice exits 0.
proc fits::log_faults {path} {
    set faults {}
    foreach line [split [read_text $path] "\n"] {
        if {[regexp -nocase {^\s*error|\merror:|timestep too small|unknown (model|subckt|device)|singular matrix|no such vector|failed} $line]} {
            lappend faults [string trim $line]
        }
    }
    return $faults
}

# Every "name = value" pair of a log, as a dict of lists, so that repeats can be told apart.
proc fits::read_values {path} {
    set values [dict create]
    foreach line [split [read_text $path] "\n"] {
        foreach {whole name value} [regexp -all -inline {(?:^|\s)([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line] {
            dict lappend values $name $value
        }
    }
    return $values
}

proc fits::number {values name} {
    if {![dict exists $values $name]} {
        error "$name was not printed"
    }
    set found [dict get $values $name]
    if {[llength $found] != 1} {
        error "$name was printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![finite $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# ASCII raw file of one plot, as a dict with the list of names and one list of values for each.
proc fits::read_raw {path} {
    set lines [split [read_text $path] "\n"]
    set count -1
    set points -1
    set names {}
    set row 0
    foreach line $lines {
        incr row
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            error "$path holds a $flags plot, not a real one"
        }
        if {[regexp {^\t(\d+)\t([^\t]+)\t} $line -> index name]} {
            if {$index != [llength $names]} {
                error "$path lists variable $index out of order"
            }
            lappend names $name
        }
        if {$line eq "Values:"} break
    }
    if {$count <= 0 || $points <= 0 || [llength $names] != $count} {
        error "$path has no readable header"
    }
    set tokens [regexp -all -inline {\S+} [join [lrange $lines $row end] " "]]
    if {[llength $tokens] != $points * ($count + 1)} {
        error "$path holds [llength $tokens] values, not $points points of $count"
    }
    set columns [lrepeat $count {}]
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $tokens $position] ne $point} {
            error "$path point $point is misnumbered"
        }
        incr position
        for {set k 0} {$k < $count} {incr k} {
            set value [lindex $tokens $position]
            if {![finite $value]} {
                error "$path has a value that is not a finite number: $value"
            }
            lset columns $k [concat [lindex $columns $k] [list $value]]
            incr position
        }
    }
    return [dict create names $names columns $columns]
}

proc fits::raw_column {raw name} {
    set indices [lsearch -all -exact [dict get $raw names] $name]
    if {[llength $indices] != 1} {
        error "vector $name appears [llength $indices] times in the noise output"
    }
    return [lindex [dict get $raw columns] [lindex $indices 0]]
}

# COMPARATOR

# Least squares of t = delay + tau ln(reference / overdrive), which a regenerating latch follows.
proc fits::regeneration {overdrives delays reference} {
    if {[llength $overdrives] != [llength $delays] || [llength $overdrives] < 2} {
        error "the regeneration fit needs two or more overdrives, each with a delay"
    }
    set logs {}
    foreach overdrive $overdrives delay $delays {
        if {![finite $overdrive] || $overdrive <= 0 || ![finite $delay] || $delay <= 0} {
            error "overdrive $overdrive with delay $delay cannot be fitted"
        }
        lappend logs [expr {log($reference / $overdrive)}]
    }
    set count [llength $logs]
    set mean_log [expr {[tcl::mathop::+ {*}$logs] / $count}]
    set mean_delay [expr {[tcl::mathop::+ {*}$delays] / $count}]
    set spread 0.0
    set product 0.0
    foreach log $logs delay $delays {
        set spread [expr {$spread + ($log - $mean_log)**2}]
        set product [expr {$product + ($log - $mean_log) * ($delay - $mean_delay)}]
    }
    if {$spread < 1e-6} {
        error "the overdrives of the regeneration fit are all equal"
    }
    set tau [expr {$product / $spread}]
    if {$tau <= 0} {
        error "the decision does not slow down at smaller overdrives (tau $tau)"
    }
    return [dict create delay [expr {$mean_delay - $tau * $mean_log}] tau $tau]
}

# The slower of the two polarities, figure by figure.
proc fits::slower {first second} {
    set result [dict create]
    foreach key {delay tau} {
        dict set result $key [expr {max([dict get $first $key], [dict get $second $key])}]
    }
    return $result
}

# Rms of a one-sided density (V^2/Hz) seen through an integrator of window T, whose power
# response is sinc^2(pi f T). The density is interpolated log-log between the sweep's points,
# and the tail above the last point is taken at its mean weight 1/(2 (pi f T)^2).
proc fits::window_noise {frequencies density window} {
    variable pi
    if {[llength $frequencies] != [llength $density] || [llength $frequencies] < 2} {
        error "the noise density needs two or more points, one for each frequency"
    }
    if {![finite $window] || $window <= 0} {
        error "the integration window is not positive: $window"
    }
    foreach frequency $frequencies value $density {
        if {![finite $frequency] || ![finite $value] || $frequency <= 0 || $value < 0} {
            error "noise density $value at $frequency Hz cannot be integrated"
        }
    }
    if {[lindex $frequencies 0] * $window > 1e-3 || [lindex $frequencies end] * $window < 10} {
        error "the sweep from [lindex $frequencies 0] to [lindex $frequencies end] Hz does not cover a window of $window s"
    }
    set total 0.0
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        set low [lindex $frequencies [expr {$k - 1}]]
        set high [lindex $frequencies $k]
        set low_value [lindex $density [expr {$k - 1}]]
        set high_value [lindex $density $k]
        if {$high <= $low} {
            error "the noise frequencies do not rise at $high Hz"
        }
        set steps [expr {2 * max(8, int(ceil(($high - $low) * $window * 16)))}]
        set width [expr {($high - $low) / $steps}]
        set sum 0.0
        for {set step 0} {$step <= $steps} {incr step} {
            set frequency [expr {$low + $step * $width}]
            if {$low_value > 0 && $high_value > 0} {
                set slope [expr {log($high_value / $low_value) / log($high / $low)}]
                set value [expr {$low_value * ($frequency / $low)**$slope}]
            } else {
                set value [expr {$low_value + ($high_value - $low_value) * ($frequency - $low) / ($high - $low)}]
            }
            set phase [expr {$pi * $frequency * $window}]
            set weight [expr {(sin($phase) / $phase)**2}]
            set factor [expr {($step == 0 || $step == $steps) ? 1 : (($step % 2) ? 4 : 2)}]
            set sum [expr {$sum + $factor * $value * $weight}]
        }
        set total [expr {$total + $sum * $width / 3}]
    }
    set last [lindex $frequencies end]
    set total [expr {$total + [lindex $density end] / (2 * $pi**2 * $window**2 * $last)}]
    return [expr {sqrt($total)}]
}

# Input-referred density (V^2/Hz) of the named devices alone: their output densities summed
# in power and divided by the gain that ngspice's inoise and onoise imply.
proc fits::device_density {raw devices} {
    set input [raw_column $raw inoise_spectrum]
    set output [raw_column $raw onoise_spectrum]
    set columns {}
    foreach device $devices {
        lappend columns [raw_column $raw onoise_$device]
    }
    set density {}
    for {set k 0} {$k < [llength $input]} {incr k} {
        set gain [expr {[lindex $output $k] / [lindex $input $k]}]
        set sum 0.0
        foreach column $columns {
            set sum [expr {$sum + [lindex $column $k]**2}]
        }
        lappend density [expr {$sum / $gain**2}]
    }
    return $density
}

# Excess noise factor of a MOS device against a plain load resistor, whose 4kT/R sets the
# output impedance: gamma = S_id / (4 k T gm), with gm = gain / Z.
proc fits::mos_gamma {mos_density resistor_density resistance gain temperature} {
    variable boltzmann
    foreach value [list $mos_density $resistor_density $resistance $gain $temperature] {
        if {![finite $value] || $value <= 0} {
            error "the MOS noise check has a figure that is not positive: $value"
        }
    }
    set thermal [expr {4 * $boltzmann * $temperature}]
    set impedance [expr {$resistor_density / sqrt($thermal / $resistance)}]
    set drain_noise [expr {($mos_density / $impedance)**2}]
    set transconductance [expr {$gain / $impedance}]
    return [expr {$drain_noise / ($thermal * $transconductance)}]
}

# Density of a resistor under test against a plain one in a divider, as a share of its 4kTR.
# The test resistor's arm may hold a series resistance, such as its source's.
proc fits::resistor_share {test_density plain_density test_resistance plain_resistance series_resistance} {
    foreach value [list $test_density $plain_density $test_resistance $plain_resistance] {
        if {![finite $value] || $value <= 0} {
            error "the resistor noise check has a figure that is not positive: $value"
        }
    }
    if {![finite $series_resistance] || $series_resistance < 0} {
        error "the series resistance of the resistor noise check is negative: $series_resistance"
    }
    set expected [expr {sqrt($test_resistance / $plain_resistance) * $plain_resistance
                        / ($test_resistance + $series_resistance)}]
    return [expr {($test_density / $plain_density / $expected)**2}]
}

# Copy of the comparator held in its integration phase, with the clock port tied high by the
# bench so that the tail conducts and the drains' reset devices are off. The latch NMOS gates
# go to VDD, the level of the opposite output while the pair integrates, and the latch PMOS
# gates to VDD, which opens the cross-coupled pair. The reset PMOS of each output is turned
# on and holds it, so that the pair's current has a path. Returns the copy, its MOS devices
# and those two loads.
proc fits::integrating_copy {subckt} {
    set drains {drain_p drain_n}
    set outputs {set_b reset_b}
    set lines [split [regsub -all {\n\+} $subckt " "] "\n"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower [lindex $header 0]] ne ".subckt"} {
        error "the comparator netlist does not start with its .subckt line"
    }
    set supply [lsearch -inline -nocase -exact [lrange $header 2 end] vdd]
    set ground [lsearch -inline -nocase -exact [lrange $header 2 end] vss]
    if {$supply eq "" || $ground eq ""} {
        error "the comparator has no VDD or no VSS port"
    }
    set copy [list [join [concat .subckt comparator_integrating [lrange $header 2 end]]]]
    set devices {}
    set loads {}
    set held {}
    set latch_n {}
    set latch_p {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set model [string tolower [lindex $words 5]]
        if {![string match -nocase x* [lindex $words 0]] || $model ni {sg13_lv_nmos sg13_lv_pmos}} {
            if {[string match -nocase .ends* [lindex $words 0]]} {
                set line ".ends comparator_integrating"
            }
            lappend copy $line
            continue
        }
        lassign [string tolower [lrange $words 1 4]] drain gate source
        set name [lindex $words 0]
        if {$model eq "sg13_lv_pmos" && $gate eq "clk" && ($drain in $outputs || $source in $outputs)} {
            lset words 2 $ground
            lappend loads $name
            lappend held [expr {$drain in $outputs ? $drain : $source}]
        } elseif {$model eq "sg13_lv_nmos" && $gate in $outputs
                  && (($drain in $drains && $source in $outputs) || ($source in $drains && $drain in $outputs))} {
            lset words 2 $supply
            lappend latch_n [expr {$drain in $drains ? $drain : $source}]
        } elseif {$model eq "sg13_lv_pmos" && $gate in $outputs && ($drain in $outputs || $source in $outputs)} {
            lset words 2 $supply
            lappend latch_p $gate
        }
        lappend devices [list $name $model]
        lappend copy [join $words]
    }
    if {![string match -nocase .ends* [lindex $copy end]]} {
        error "the comparator netlist does not end with its .ends line"
    }
    foreach net $outputs {
        if {[llength $loads] != 2 || $net ni $held} {
            error "the comparator has no single reset PMOS on $net to hold it"
        }
        if {$net ni $latch_p} {
            error "the comparator has no latch PMOS driven from $net"
        }
    }
    foreach net $drains {
        if {$net ni $latch_n} {
            error "the comparator has no latch NMOS on $net"
        }
    }
    return [dict create text [join $copy "\n"] devices $devices loads $loads]
}

# SAMPLING

# Least squares of s - x = offset - (tau + tau2 x^2 + tau4 x^4) dx/dt over the sampling instants.
proc fits::track {inputs slopes samples} {
    set count [llength $inputs]
    if {[llength $slopes] != $count || [llength $samples] != $count || $count < 8} {
        error "the track fit needs eight or more samples, each with its input and slope"
    }
    foreach input $inputs slope $slopes sample $samples {
        if {![finite $input] || ![finite $slope] || ![finite $sample]} {
            error "sample $sample of input $input cannot be fitted"
        }
    }

    # Columns scaled to unit rms, so that the normal equations stay well conditioned even though
    # the x^2 and x^4 columns are close to each other.
    set rows {}
    set targets {}
    foreach input $inputs slope $slopes sample $samples {
        lappend rows [list 1.0 [expr {-$slope}] [expr {-($input**2) * $slope}] [expr {-($input**4) * $slope}]]
        lappend targets [expr {$sample - $input}]
    }
    set size [llength [lindex $rows 0]]
    set scales {}
    for {set column 0} {$column < $size} {incr column} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $column]**2}]
        }
        if {$sum <= 0} {
            error "the track fit has an empty column"
        }
        lappend scales [expr {sqrt($sum / $count)}]
    }
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach row $rows target $targets {
        for {set i 0} {$i < $size} {incr i} {
            set a [expr {[lindex $row $i] / [lindex $scales $i]}]
            for {set j 0} {$j < $size} {incr j} {
                set b [expr {[lindex $row $j] / [lindex $scales $j]}]
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $a * $b / $count}]
            }
            lset matrix $i $size [expr {[lindex $matrix $i $size] + $a * $target / $count}]
        }
    }
    set solution [solve $matrix]
    set result [dict create]
    foreach key {offset tau tau2 tau4} value $solution scale $scales {
        dict set result $key [expr {$value / $scale}]
    }

    set squares 0.0
    foreach row $rows target $targets {
        set model 0.0
        foreach term $row key {offset tau tau2 tau4} {
            set model [expr {$model + [dict get $result $key] * $term}]
        }
        set squares [expr {$squares + ($target - $model)**2}]
    }
    dict set result rms [expr {sqrt($squares / $count)}]
    return $result
}

# Gaussian elimination with partial pivoting on an augmented matrix of unit-scaled columns,
# whose diagonal starts at one.
proc fits::solve {matrix} {
    set size [llength $matrix]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-9} {
            error "the least-squares system is singular"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set solution {}
    for {set row 0} {$row < $size} {incr row} {
        lappend solution [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Least squares through the origin of plate steps against the DAC steps that caused them.
proc fits::attenuation {steps expected} {
    if {[llength $steps] != [llength $expected] || [llength $steps] < 1} {
        error "the attenuation needs one plate step for each DAC step"
    }
    set product 0.0
    set squares 0.0
    foreach step $steps value $expected {
        if {![finite $step] || ![finite $value]} {
            error "plate step $step against $value cannot be fitted"
        }
        set product [expr {$product + $step * $value}]
        set squares [expr {$squares + $value**2}]
    }
    if {$squares <= 0} {
        error "no DAC step was made"
    }
    return [expr {$product / $squares}]
}

# Third harmonic of a sine of the given peak through the lag (tau2 x^2 + tau4 x^4) dx/dt,
# against the fundamental: sin^2 cos holds -cos(3wt)/4 and sin^4 cos holds -3 cos(3wt)/16, so
# the ratio is (tau2 A^2 / 4 + 3 tau4 A^4 / 16) w.
proc fits::third_harmonic_dbc {tau2 tau4 amplitude frequency} {
    variable pi
    set ratio [expr {abs($tau2 * $amplitude**2 / 4 + 3 * $tau4 * $amplitude**4 / 16) * 2 * $pi * $frequency}]
    return [expr {20 * log10(max($ratio, 1e-15))}]
}

# DAC ARRAY

# Unit count of every half of the generated array, from the dac_unit instances on its bottom plate.
proc fits::count_units {path} {
    variable halves
    set text [regsub -all {\n\+} [read_text $path] " "]
    set inside 0
    set found 0
    set counts [dict create]
    foreach half $halves {
        dict set counts $half 0
    }
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "dac_array"} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {[lindex $words end] ne "dac_unit" || ![string match x* [lindex $words 0]]} continue
        if {[llength $words] != 4 || [lindex $words 1] ne "top"} {
            error "unit [lindex $words 0] is not connected from TOP to a bottom plate"
        }
        if {![regexp {^bottom_(.+)$} [lindex $words 2] -> half] || ![dict exists $counts $half]} {
            error "unit [lindex $words 0] sits on an unknown bottom plate [lindex $words 2]"
        }
        dict incr counts $half
    }
    if {!$found || $inside} {
        error "$path holds no complete subcircuit dac_array"
    }
    if {[tcl::mathop::+ {*}[dict values $counts]] == 0} {
        error "$path holds no dac_unit"
    }
    return $counts
}

# Code of a differential input on the ideal transfer, clipped to 0 to 255.
proc fits::ideal_code {input vref} {
    set code [expr {int(floor($input / (2.0 * $vref / 256) + 128))}]
    return [expr {min(255, max(0, $code))}]
}

# DAC state at the end of the conversion of a code: bits 7 to 1 set DOWN_N of index 6 to 0, and
# clear bits set DOWN_P. The weight is the unit sum of DOWN_P lines less that of DOWN_N lines,
# so the state moves TOPN - TOPP by k 2 VREF weight / 256.
proc fits::code_state {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 255} {
        error "$code is not a code from 0 to 255"
    }
    set down_p {}
    set down_n {}
    set weight 0
    for {set j 6} {$j >= 0} {incr j -1} {
        set bit [expr {($code >> ($j + 1)) & 1}]
        lappend down_n $bit
        lappend down_p [expr {1 - $bit}]
        incr weight [expr {(1 - 2 * $bit) << $j}]
    }
    return [dict create down_p $down_p down_n $down_n weight $weight]
}

# PARAMETER FILE

proc fits::write_parameters {path values comments} {
    variable parameter_keys
    foreach key [dict keys $values] {
        if {$key ni $parameter_keys} {
            error "$key is not a parameter of the model"
        }
    }
    set lines {}
    foreach comment $comments {
        lappend lines "# $comment"
    }
    foreach key $parameter_keys {
        if {![dict exists $values $key]} {
            error "parameter $key has no value"
        }
        set value [dict get $values $key]
        if {![finite $value]} {
            error "parameter $key is not a number: $value"
        }
        lappend lines "$key = [format %.9g $value]"
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return [lrange $lines [llength $comments] end]
}
