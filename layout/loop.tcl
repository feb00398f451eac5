source [file join [file dirname [info script]] lib.tcl]
start loop

# DEVICE CELLS
# The cells are placed and then flattened into one leaf cell.

device loop_group sky130_fd_pr__nfet_01v8 {w 15 l 0.25 nf 5 guard 0}
device loop_dummy sky130_fd_pr__nfet_01v8 {w 15 l 0.25 nf 1 guard 0}
device loop_cascode sky130_fd_pr__nfet_01v8_lvt {w 7.5 l 0.25 nf 4 guard 0}
device loop_replica sky130_fd_pr__nfet_01v8_lvt {w 3 l 0.25 nf 1 guard 0}
device loop_tail sky130_fd_pr__nfet_01v8 {w 2.5 l 0.5 nf 2 guard 0 botc 0}
device loop_top sky130_fd_pr__res_high_po_0p35 {w 0.35 l 17.75 guard 0}
device loop_bottom sky130_fd_pr__res_high_po_0p35 {w 0.35 l 12.5 guard 0}
device loop_sink sky130_fd_pr__res_high_po_2p85 {w 2.85 l 21 guard 0}
device loop_zero sky130_fd_pr__res_high_po_0p69 {w 1 l 4.5 guard 0}
device loop_cap sky130_fd_pr__cap_mim_m3_1 {w 11.4 l 11.4}

load loop_parts

# TRACKS
# Row L holds the loop devices about y = 0, row C the cascodes about y = 16. Sources
# and drains reach horizontal metal2 tracks through via1 on their metal1 strips; metal3
# runs vertically.

set rowC 16.0
set track [dict create \
    sp {6 0 -6} sq1 {6 0 -6} sq2 {6 0 -6} \
    da1 4 dc1 2 dc2 -2 da2 -4 db1 4 dd1 -4 db2 4 dd2 -4 \
    pa1 8.7 c1 9.5 c2 10.3 pa2 11.1]

proc strips {x count} {
    set list {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend list [expr {$x - 0.27 * $count + 0.54 * $k}]
    }
    return $list
}

proc connect {x net} {
    foreach y [dict get $::track $net] {
        via1 $x $y
    }
}

# Five fingers; the even strips go to one net and the odd ones to the other, which
# mirrors the group without flipping the cell.
proc group {x even odd gate} {
    place loop_group $x 0
    set k 0
    foreach s [strips $x 5] {
        connect $s [expr {$k % 2 ? $odd : $even}]
        incr k
    }
    rect metal1 [expr {$x - 0.685}] 7.66 [expr {$x + 0.685}] 7.89
    rect metal1 [expr {$x - 1.225}] -7.89 [expr {$x + 1.225}] -7.66
    stack $x 7.775
    stack $x -7.775
    set y [dict get $::track $gate]
    m3 $x -7.775 $y
    via2 $x $y
}

proc dummy {x well} {
    place loop_dummy $x 0
    foreach s [strips $x 1] {
        connect $s $well
    }
    foreach side {1 -1} {
        stack $x [expr {7.775 * $side}]
        m3 $x [expr {6.0 * $side}] [expr {7.775 * $side}]
        via2 $x [expr {6.0 * $side}]
    }
}

# Four fingers of 7.5 um; drains on the even strips, sources on the odd ones.
proc cascode {x source_column source_target drain_column drain_target} {
    place loop_cascode $x $::rowC
    set ys [expr {$::rowC - 2.5}]
    set yd [expr {$::rowC - 1.0}]
    set k 0
    foreach s [strips $x 4] {
        via1 $s [expr {$k % 2 ? $ys : $yd}]
        incr k
    }
    m2 [expr {$x - 0.7}] [expr {$x + 0.7}] $ys
    m2 [expr {$x - 1.25}] [expr {$x + 1.25}] $yd
    via2 $source_column $ys
    m3 $source_column $ys $source_target
    via2 $source_column $source_target
    if {$drain_target ne ""} {
        via2 $drain_column $yd
        m3 $drain_column $yd $drain_target
        via2 $drain_column $drain_target
    }
}

# Side taps carry the well to its source tracks; the rows of taps under row L and over
# row C only keep every device within the 15 um latch-up distance.
proc well_taps {left right net} {
    foreach x [list $left $right] {
        tap [expr {$x - 0.085}] -7.8 [expr {$x + 0.085}] 11.4
        connect $x $net
    }
    tap $left -8.685 $right -8.515 0
    tap $left 20.815 $right 20.985 0
}

# PAIR P
# A1 C1 A2 C2 C2 A2 C1 A1 in groups of five fingers, dummies at both ends.
foreach {x device gate drain} {
    12.25 A1 pa1 da1  8.75 C1 c1 dc1  5.25 A2 pa2 da2  1.75 C2 c2 dc2
} {
    group -$x $drain sp $gate
    group $x sp $drain $gate
}
dummy -14.7 sp
dummy 14.7 sp
well_taps -15.8 15.8 sp
foreach net {sp da1 dc1 dc2 da2} {
    foreach y [dict get $track $net] {
        m2 [expr {$net eq "sp" ? -15.95 : -13.75}] [expr {$net eq "sp" ? 15.95 : 13.75}] $y
    }
}

# PAIRS Q
# B D D B in each half, mirrored between the halves.
foreach {side b d q c a} {-1 db1 dd1 sq1 c1 pa1  1 db2 dd2 sq2 c2 pa2} {
    set centre [expr {28.2 * $side}]
    foreach {offset drain gate} [list -5.25 $b $c -1.75 $d $a] {
        set x [expr {$centre + $offset * $side}]
        set mirror [expr {$centre - $offset * $side}]
        if {$side < 0} {
            group $x $drain $q $gate
            group $mirror $q $drain $gate
        } else {
            group $mirror $drain $q $gate
            group $x $q $drain $gate
        }
    }
    dummy [expr {$centre - 7.7}] $q
    dummy [expr {$centre + 7.7}] $q
    well_taps [expr {$centre - 8.8}] [expr {$centre + 8.8}] $q
    foreach y [dict get $track $q] {
        m2 [expr {$centre - 9.25}] [expr {$centre + 9.25}] $y
    }
    m2 [expr {$centre - 6.8}] [expr {$centre + 6.8}] [dict get $track $b]
    m2 [expr {$centre - 6.8}] [expr {$centre + 6.8}] [dict get $track $d]
}

# GATE CHANNEL
m2 -30.15 12.45 [dict get $track pa1]
m2 -33.65 8.95 [dict get $track c1]
m2 -8.95 33.65 [dict get $track c2]
m2 -12.45 30.15 [dict get $track pa2]

# CASCODES
foreach {side a c b d pa cc pb} {-1 da1 dc1 db1 dd1 pa1 c1 pb1  1 da2 dc2 db2 dd2 pa2 c2 pb2} {
    set x [expr {10.5 * $side}]
    cascode $x [expr {$x + 0.45 * $side}] [dict get $track $a] \
        [expr {$x - 0.45 * $side}] [dict get $track $pa]
    set x [expr {7.0 * $side}]
    cascode $x [expr {$x + 0.45 * $side}] [dict get $track $c] \
        [expr {$x - 0.45 * $side}] [dict get $track $cc]
    set x [expr {31.7 * $side}]
    cascode $x [expr {$x + 0.45 * $side}] [dict get $track $b] {} {}
    m2 [expr {38.35 * $side}] [expr {$x - 1.25 * $side}] [expr {$rowC - 1.0}]
    via2 [expr {38.2 * $side}] [expr {$rowC - 1.0}]
    set x [expr {24.7 * $side}]
    cascode $x [expr {$x - 0.45 * $side}] [dict get $track $d] \
        [expr {$x + 0.45 * $side}] 21.2
}
m2 -25.35 25.35 21.2

# CASCODE GATE LINE
# One metal1 bar along each row of gate contacts; the column at x = 0 joins them, the
# replica's gate and drain, and runs down to the top resistor.
rect metal1 -33.0 [expr {$rowC - 4.14}] 33.0 [expr {$rowC - 3.91}]
rect metal1 -33.0 [expr {$rowC + 3.91}] 33.0 [expr {$rowC + 4.14}]
place loop_replica 0 $rowC
rect metal1 -0.3 [expr {$rowC - 1.89}] 0.3 [expr {$rowC - 1.66}]
stack 0 [expr {$rowC - 4.025}]
stack 0 [expr {$rowC + 4.025}]
stack 0 [expr {$rowC + 1.775}]
via1 -0.27 [expr {$rowC + 0.4}]
rect metal2 -0.4 [expr {$rowC + 0.2}] 0.14 [expr {$rowC + 0.6}]
via2 0 [expr {$rowC + 0.4}]
m3 0 -12.5 [expr {$rowC + 4.025}]
via1 0.27 [expr {$rowC - 1.0}]
rect metal2 0.14 [expr {$rowC - 1.2}] 1.05 [expr {$rowC - 0.8}]
via2 0.9 [expr {$rowC - 1.0}]
m3 0.9 -11.9 [expr {$rowC - 1.0}]
via2 0.9 -11.9
via2 0 -12.5
m3 -0.9 -11.3 -6
via2 -0.9 -6
via2 -0.9 -11.3

# DEEP N-WELL AND WELL DIVIDERS
box values [um -38.85] [um -10.15] [um 38.85] [um 22.85]
sky130::deep_nwell_draw
rect nwell -18.6 -10.15 -16.6 22.85
rect nwell 16.6 -10.15 18.6 22.85
box values [um -13.0] [um -10.265] [um -10.0] [um -10.095]
sky130::mcon_draw

# RESISTORS
# Long resistors are straight segments in series, joined by metal1 at alternate ends.
proc chain {cell first count length} {
    set half [expr {$length / 2.0 - 0.08}]
    for {set k 0} {$k < $count} {incr k} {
        place $cell [expr {$first + $k}] -25.0
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set x [expr {$first + $k}]
        if {$k % 2} {
            rect metal1 [expr {$x - 0.125}] [expr {-25.0 + $half + 1.0}] \
                [expr {$x + 1.125}] [expr {-25.0 + $half + 1.8}]
        } else {
            rect metal1 [expr {$x - 0.125}] [expr {-25.0 - $half - 1.8}] \
                [expr {$x + 1.125}] [expr {-25.0 - $half - 1.0}]
        }
    }
}
chain loop_top -11.5 24 17.75
chain loop_bottom -23.5 8 12.5
m1 -11.5 -14.3 -10.1
m1 11.5 -14.3 -12.37
via1 11.5 -12.5
m2 -0.15 11.65 -12.5
m1 -16.5 -16.9 -11.77
via1 -16.5 -11.9
m2 -16.65 1.05 -11.9
m1 -23.5 -16.9 -11.17
via1 -23.5 -11.3
m2 -23.65 20.15 -11.3
place loop_sink 20.0 -27.0
m1 20.0 -14.6 -11.17
via1 20.0 -11.3
rect metal1 19.0 -40.4 21.0 -37.6

# TAILS AND COMPENSATION
foreach {side pb sq} {-1 pb1 sq1  1 pb2 sq2} {
    set column [expr {38.2 * $side}]
    m3 $column -12.0 [expr {$rowC - 1.0}]
    via2 $column -12.0
    m2 $column [expr {32.8 * $side}] -12.0
    set x [expr {36.5 * $side}]
    place loop_tail $x -17.0
    rect metal1 [expr {$x - 0.625}] -15.745 [expr {$x + 0.625}] -15.515
    m1 $x -15.745 -11.87
    tap [expr {38.4 * $side - 0.085}] -19.5 [expr {38.4 * $side + 0.085}] -14.5 0
    via1 $x -12.0
    via1 [expr {$x - 0.79}] -17.0
    via1 [expr {$x + 0.79}] -17.0
    m2 [expr {$x - 1.0}] [expr {$x + 1.0}] -17.0
    set drain [expr {37.29 * $side}]
    via2 $drain -17.0
    m3 $drain -17.0 -6.0
    via2 $drain -6.0
    rect metal1 [expr {$x - 0.115}] -40.4 [expr {$x + 0.115}] -18.405
    set x [expr {33.0 * $side}]
    place loop_zero $x -17.0
    m1 $x -12.8 -11.87
    via1 $x -12.0
    m1 $x -21.83 -21.2
    stack $x -21.7
    via3 $x -21.7
    rect metal3 [expr {$x - 0.3}] -22.0 [expr {$x + 0.3}] -21.4
    rect metal4 [expr {$x - 0.5}] -25.6 [expr {$x + 0.5}] -21.45
    set x [expr {31.5 * $side}]
    place loop_cap $x -31.0
    rect metal3 [expr {$x - 0.5}] -40.7 [expr {$x + 0.5}] -36.8
    stack $x -40.5
}

# SUBSTRATE TIE
tap -38.0 -40.585 38.0 -40.415
rect metal1 -38.0 -40.75 38.0 -40.25

# FLATTEN AND LABEL
flatten loop
load loop

pin vdd metal1 -11.5 -10.18
pin vss metal1 0.0 -40.5
pin pa1 metal2 -30.0 8.7
pin c1 metal2 -33.5 9.5
pin pa2 metal2 30.0 11.1
pin c2 metal2 33.5 10.3
pin pb1 metal3 -38.2 0.0
pin pb2 metal3 38.2 0.0
pin sum metal2 0.0 21.2
pin sp metal2 -5.0 -11.3
pin sq1 metal2 -28.2 6.0
pin sq2 metal2 28.2 6.0

finish loop
quit -noprompt
