drc off
load comparator -silent

# HELPERS
proc um {value} {
    return [format %.3fum $value]
}

# Everything above the input pair is drawn in its own coordinates and moved
# up by lift, so the rows follow the input finger width.
set lift 0.0

proc rect {layer x1 y1 x2 y2} {
    set y1 [expr {$y1 + $::lift}]
    set y2 [expr {$y2 + $::lift}]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# The generators place the diffusion centre off the cell origin when only one
# gate contact is drawn, so every device is placed by its diffusion centre.
proc device {kind x y orient args} {
    set parameters [dict merge {topc 1 botc 1} $args]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind doports 0 \
        viagate 0 gate_ring 0 conn_gates 0 {*}$parameters]
    set top [expr {[dict get $parameters topc] ? 0.37 : 0.18}]
    set bottom [expr {[dict get $parameters botc] ? 0.37 : 0.18}]
    box values 0 0 0 0
    getcell $cell $orient child 0um [um [expr {($bottom - $top) / 2.0}]] \
        parent [um $x] [um [expr {$y + $::lift}]]
}

# The kit's via procedures read the box in internal units.
proc via {level x y {width 0.2} {height 0.2} {direction vert}} {
    set y [expr {$y + $::lift}]
    box values [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]] \
        [um [expr {$x + $width / 2.0}]] [um [expr {$y + $height / 2.0}]]
    set saved [units]
    units internal
    if {$level == 1} {
        sg13g2::via1_draw $direction
    } else {
        sg13g2::via${level}_draw
    }
    units {*}$saved
}

# Intermediate pads are grown to the minimum metal area.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            rect m$level [expr {$x - 0.15}] [expr {$y - 0.25}] \
                [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    set y1 [expr {$y1 + $::lift}]
    set y2 [expr {$y2 + $::lift}]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

proc tie {type x1 y1 x2 y2} {
    rect ${type}d $x1 $y1 $x2 $y2
    rect ${type}c [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] \
        [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# FLOORPLAN
# The StrongARM is mirrored about x = 0 and the S-R latch sits above it.
set left -6.5
set right 7.45
set top 21.85
set strip 2.3                           ;# input half-strip centres
set input_width 4.0                     ;# input finger width
set input_bottom 3.6
set input_top [expr {$input_bottom + $input_width}]
set input_y [expr {($input_bottom + $input_top) / 2.0}]
set rise [expr {$input_width - 4.0}]    ;# lift of the rows above the pair
set latch_y 10.55
set pmos_top 14.5
set vdd_bottom 15.2
set vdd_top 15.8
set nwell_bottom 12.5
set nwell_top 17.45
set sr_pmos_y 16.6
set sr_nmos_y 20.35
set vss_top_bottom 21.25

# VSS TIES AND STRAPS
tie ps $left 0 $right 0.6
tie ps $left [expr {$vss_top_bottom + $rise}] $right [expr {$top + $rise}]
tie ps $left 0.6 [expr {$left + 0.55}] [expr {$nwell_bottom + $rise - 0.4}]
tie ps [expr {$right - 0.55}] 0.6 $right [expr {$nwell_bottom + $rise - 0.4}]
tie ps $left [expr {$nwell_top + $rise + 0.4}] [expr {$left + 0.55}] \
    [expr {$vss_top_bottom + $rise}]
tie ps [expr {$right - 0.55}] [expr {$nwell_top + $rise + 0.4}] $right \
    [expr {$vss_top_bottom + $rise}]
rect m1 $left 0 [expr {$left + 0.55}] [expr {$top + $rise}]
rect m1 [expr {$right - 0.55}] 0 $right [expr {$top + $rise}]
pin VSS m1 $left 0 $right 0.6

# TAIL
# Turned so that the drain faces the tail riser and the source the VSS rail.
device nmos 0 1.4 90 w 0.6 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0
rect m1 -0.23 0.6 0.23 1.2
rect m1 0.44 1.27 1.05 1.53
stack 0.9 1.4 1 4
rect m4 -0.15 1.25 1.05 1.55
rect m1 -0.15 1.525 0.15 [expr {$input_top + 0.45}]

# INPUT PAIR
# Each side is four fingers of 4 um, two in each half-strip. The halves are
# ABBA and BAAB, so both drains see two end regions and one shared region.
foreach centre [list [expr {-$strip}] $strip] {
    device nmos $centre $input_y 0 w $input_width l 0.5 nf 4 topc 0 botc 1 \
        viasrc 0 viadrn 100
}

# Dummies sit on their own diffusion 0.3 um from the strip with every terminal
# on VSS. One that shared the end region would not be shorted, and LVS would
# count it as a device.
foreach side {-1 1} {
    set centre [expr {$side * ($strip + 1.91 + 0.3 + 0.59)}]
    device nmos $centre $input_y 0 w $input_width l 0.5 nf 1 topc 0 botc 1 \
        viasrc 0 viadrn 0
    set inner [expr {$centre - 0.59}]
    set outer [expr {$centre + 0.59}]
    if {$side > 0} {
        rect m1 $inner [expr {$input_bottom - 0.3}] $right [expr {$input_bottom + 0.3}]
    } else {
        rect m1 $left [expr {$input_bottom - 0.3}] $outer [expr {$input_bottom + 0.3}]
    }
}

# Gate buses, INP above INN
set inp_y 2.8
set inn_y 2.2
foreach {net bus gates} [list INP $inp_y {-3.62 -0.98 1.86 2.74} \
                             INN $inn_y {-2.74 -1.86 0.98 3.62}] {
    foreach x $gates {
        rect m1 [expr {$x - 0.1}] [expr {$bus - 0.15}] [expr {$x + 0.1}] \
            [expr {$input_bottom - 0.22}]
        via 1 $x $bus 0.2 0.2 horz
    }
    set first [lindex $gates 0]
    set last [lindex $gates end]
    rect m2 [expr {$first - 0.15}] [expr {$bus - 0.15}] [expr {$last + 0.15}] \
        [expr {$bus + 0.15}]
    pin $net m2 [expr {$first - 0.15}] [expr {$bus - 0.15}] [expr {$first + 0.15}] \
        [expr {$bus + 0.15}]
}

# Tail bus over the sources
foreach x {-3.18 -1.42 1.42 3.18} {
    rect m1 [expr {$x - 0.15}] [expr {$input_top - 0.1}] [expr {$x + 0.15}] \
        [expr {$input_top + 0.45}]
}
rect m1 -3.33 [expr {$input_top + 0.15}] 3.33 [expr {$input_top + 0.45}]

# DRAIN BUSES
set lift $rise
# Every drain riser climbs to the upper bus, so both drains have the same
# metal, and each bus crosses two risers of the other drain.
set drain_n_y 8.65
set drain_p_y 9.35
foreach {bus risers} [list $drain_p_y {-4.06 -0.54 2.3} $drain_n_y {-2.3 0.54 4.06}] {
    foreach x $risers {
        rect m2 [expr {$x - 0.1}] [expr {$input_top - $rise - 0.5}] [expr {$x + 0.1}] \
            [expr {$drain_p_y + 0.15}]
        via 2 $x $bus
    }
    rect m3 [expr {[lindex $risers 0] - 0.145}] [expr {$bus - 0.15}] \
        [expr {[lindex $risers end] + 0.145}] [expr {$bus + 0.15}]
}

# LATCH NMOS
set latch_bottom [expr {$latch_y - 0.75}]
set latch_top [expr {$latch_y + 0.75}]
device nmos -3.62 $latch_y 0 w 1.5 l 0.5 nf 1 topc 1 botc 0 viasrc 100 viadrn 100
device nmos 3.62 $latch_y h w 1.5 l 0.5 nf 1 topc 1 botc 0 viasrc 100 viadrn 100
foreach side {-1 1} {
    set x [expr {$side * 4.06}]
    rect m2 [expr {$x - 0.1}] $drain_p_y [expr {$x + 0.1}] $latch_top
    rect m2 [expr {$x - 0.1}] $latch_top [expr {$x + 0.1}] 12.75
    set x [expr {$side * 4.445}]
    rect m2 [expr {$side * 4.06}] 12.55 $x 12.75
    rect m2 [expr {$x - 0.1}] 12.55 [expr {$x + 0.1}] 14.0
}

# Cross-coupling
# The two tracks change places at the centre line, so set_b and reset_b run
# the same length on each and see the same coupling to the reset clock above.
# reset_b crosses over on Metal2.
set track_low 11.9
set track_high 12.3
foreach side {-1 1} {
    set drain [expr {$side * 3.18}]
    set gate [expr {$side * 3.62}]
    rect m2 [expr {$drain - 0.1}] $latch_bottom [expr {$drain + 0.1}] $pmos_top
    via 1 $drain $track_low 0.2 0.2 horz
    rect m1 [expr {$gate - 0.1}] [expr {$latch_top + 0.15}] [expr {$gate + 0.1}] 12.8
}
rect m1 -3.28 11.8 0.1 12.0
rect m1 -0.1 11.8 0.1 12.4
rect m1 -0.1 12.2 3.72 12.4
rect m1 0.4 11.8 3.28 12.0
via 1 0.5 $track_low 0.2 0.2 horz
rect m2 0.4 11.8 0.6 12.4
rect m2 -0.6 12.2 0.6 12.4
via 1 -0.5 $track_high 0.2 0.2 horz
rect m1 -3.72 12.2 -0.4 12.4

# PMOS ROW
# The latch PMOS gates sit 0.075 um inside the NMOS gates, so their set_b and
# reset_b regions line up with those of the latch NMOS below.
foreach {side orient} {-1 0 1 h} {
    device pmos [expr {$side * 3.545}] [expr {$pmos_top - 0.75}] $orient \
        w 1.5 l 0.35 nf 1 topc 0 botc 1 viasrc 100 viadrn 100
    foreach x {4.7 2.4} {
        device pmos [expr {$side * $x}] [expr {$pmos_top - 0.5}] $orient \
            w 1 l 0.13 nf 1 topc 1 botc 0 viasrc 100 viadrn 100
    }
    rect m2 [expr {$side * 3.18}] 13.9 [expr {$side * 2.655}] 14.1
    foreach x {4.955 3.91 2.145} {
        set x [expr {$side * $x}]
        rect m2 [expr {$x - 0.1}] [expr {$pmos_top - 0.1}] [expr {$x + 0.1}] $vdd_top
    }
}
rect m1 -4.83 14.62 4.83 14.82
stack 0 14.72 1 4
rect m4 -0.15 [expr {1.25 - $rise}] 0.15 14.87
pin CLK m4 -0.15 [expr {1.25 - $rise}] 0.15 [expr {1.55 - $rise}]

# N-WELL AND VDD TIE
rect nwell -5.65 $nwell_bottom 6.55 $nwell_top
tie ns -5.3 [expr {$vdd_bottom + 0.05}] 6.2 [expr {$vdd_top - 0.05}]
rect m1 -5.45 $vdd_bottom 6.35 $vdd_top
rect m2 -5.45 $vdd_bottom 6.35 $vdd_top
for {set x -5.1} {$x < 6.2} {set x [expr {$x + 0.6}]} {
    via 1 $x [expr {($vdd_bottom + $vdd_top) / 2.0}] 0.2 0.2 horz
}
pin VDD m1 -5.45 $vdd_bottom 6.35 $vdd_top

# S-R LATCH
# Columns from the left are the Q gate (set_b, QB), the QB gate (reset_b, Q,
# pd_b) and the power-down inverter. set_b and reset_b rise on Metal3 from the
# latch PMOS straight onto the first column of each gate.
foreach x {-3.18 3.18} {
    via 2 $x 14.3
    rect m3 [expr {$x - 0.15}] 14.3 [expr {$x + 0.15}] 17.9
    stack $x 17.75 1 3
}

set q_gate -3.18
set qb_gate 3.18
set inverter_gate 5.7
device pmos [expr {$q_gate + 0.255}] $sr_pmos_y 0 w 1 l 0.13 nf 2 topc 1 botc 0 \
    viasrc 100 viadrn 0
device nmos [expr {$q_gate + 0.255}] $sr_nmos_y 0 w 1 l 0.13 nf 2 topc 0 botc 1 \
    viasrc 0 viadrn 0
device pmos [expr {$qb_gate + 0.51}] $sr_pmos_y 0 w 1 l 0.13 nf 3 topc 1 botc 0 \
    viasrc 100 viadrn 0
device nmos [expr {$qb_gate + 0.51}] $sr_nmos_y 0 w 1 l 0.13 nf 3 topc 0 botc 1 \
    viasrc 0 viadrn 0
device pmos $inverter_gate $sr_pmos_y 0 w 1 l 0.13 nf 1 topc 1 botc 0 \
    viasrc 0 viadrn 100
device nmos $inverter_gate [expr {$sr_nmos_y - 0.25}] 0 w 0.5 l 0.13 nf 1 topc 0 botc 1 \
    viasrc 0 viadrn 0

# Rails and gate lines
foreach x {-3.435 -2.415 2.925 3.945 5.955} {
    rect m1 [expr {$x - 0.13}] [expr {$vdd_top - 0.1}] [expr {$x + 0.13}] 16.3
}
foreach x {-3.435 2.925} {
    rect m1 [expr {$x - 0.13}] 20.7 [expr {$x + 0.13}] [expr {$vss_top_bottom + 0.05}]
}
rect m1 5.825 20.2 6.085 [expr {$vss_top_bottom + 0.05}]
foreach x [list $q_gate [expr {$q_gate + 0.51}] $qb_gate [expr {$qb_gate + 0.51}] \
               [expr {$qb_gate + 1.02}] $inverter_gate] {
    rect m1 [expr {$x - 0.1}] 17.24 [expr {$x + 0.1}] 19.71
}

# Outputs
set q_column -1.9
set qb_column 4.92
set pd_column 5.445
rect m2 -3.025 16.5 [expr {$q_column + 0.1}] 16.7
rect m2 [expr {$q_column - 0.1}] 16.5 [expr {$q_column + 0.1}] 20.45
via 1 -2.415 $sr_nmos_y 0.2 0.6
rect m2 -2.415 20.25 $q_column 20.45
rect m2 3.335 16.5 [expr {$qb_column + 0.1}] 16.7
rect m2 [expr {$qb_column - 0.1}] 16.5 [expr {$qb_column + 0.1}] 20.45
via 1 4.455 $sr_nmos_y 0.2 0.6
rect m2 4.455 20.25 $qb_column 20.45
via 1 $pd_column [expr {$sr_nmos_y - 0.25}] 0.2 0.2
rect m2 [expr {$pd_column - 0.1}] 16.5 [expr {$pd_column + 0.1}] 20.2
pin Q m2 [expr {$q_column - 0.1}] 19.0 [expr {$q_column + 0.1}] 19.6
pin QB m2 [expr {$qb_column - 0.1}] 19.0 [expr {$qb_column + 0.1}] 19.6
pin PD m1 [expr {$inverter_gate - 0.1}] 18.0 [expr {$inverter_gate + 0.1}] 18.6

# Metal3 tracks: Q to the QB gate, QB to the Q gate, pd_b to the QB gate
foreach {track from to} [list 18.3 $q_column [expr {$qb_gate + 0.51}] \
                             18.85 $qb_column [expr {$q_gate + 0.51}] \
                             19.4 $pd_column [expr {$qb_gate + 1.02}]] {
    via 2 $from $track
    stack $to $track 1 3
    rect m3 [expr {min($from, $to) - 0.15}] [expr {$track - 0.15}] \
        [expr {max($from, $to) + 0.15}] [expr {$track + 0.15}]
}

# OUTPUT
select top cell
gds write comparator.gds
quit -noprompt
