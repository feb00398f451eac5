source [file join [file dirname [info script]] lib.tcl]
start mirror

# DEVICE CELLS
# The cells are placed and then flattened into one leaf cell. Every finger is 4 um wide.

device mirror_unit sky130_fd_pr__pfet_01v8 {w 4 l 11 nf 11 guard 0}
device mirror_half sky130_fd_pr__nfet_01v8 {w 4 l 20 nf 5 guard 0}
device mirror_ncascode sky130_fd_pr__nfet_01v8_lvt {w 4 l 1 nf 8 guard 0}
device mirror_sum sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.5 nf 8 guard 0}
device mirror_copy sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.5 nf 4 guard 0}
device mirror_diode sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.5 nf 2 guard 0}

load mirror_parts

# FLOOR PLAN
# Origin at the lower-left corner. The NMOS block sits under the PMOS array, both with
# their cascodes on the left, next to the pins. Rows are 6 um apart with a tap strip
# in every gap.

set pitch 6.0
set nmosRow 6.0
set pmosRow 46.0
set arrayX 89.0
set halfX 77.7
set cascodeX 11.0
set biasRail 4.0
set gateRail 25.0
set vssRail 130.5
set vddRail 153.0
set pinVia 2.0
set width 156.0
set height 166.5
set column [dict create ud 17.5 uc1 19.0 uc2 20.5 us 22.0 cg 23.5 md 17.5 mc 19.0]

# finger pitch, finger count, gate bar offset
set shape [dict create \
    mirror_unit {11.29 11 2.205} mirror_half {20.29 5 2.16} mirror_ncascode {1.29 8 2.16} \
    mirror_sum {0.79 8 2.205} mirror_copy {0.79 4 2.205} mirror_diode {0.79 2 2.205}]

# HELPERS

proc strips {cell x} {
    lassign [dict get $::shape $cell] step count
    set list {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend list [expr {$x - $step * $count / 2.0 + $step * $k}]
    }
    return $list
}

# Even strips drop onto the track 1 um below the row centre, odd strips onto the one above.
proc row {cell x y} {
    place $cell $x $y
    set k 0
    foreach s [strips $cell $x] {
        via1 $s [expr {$y + ($k % 2 ? 1.0 : -1.0)}]
        incr k
    }
    return [strips $cell $x]
}

# One metal1 bar over each row of gate contacts, from x1 to x2.
proc bars {cell y x1 x2} {
    set inner [lindex [dict get $::shape $cell] 2]
    foreach side {1 -1} {
        rect metal1 $x1 [expr {$y + $side * $inner}] $x2 [expr {$y + $side * ($inner + 0.23)}]
    }
}

proc ntap {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint nsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint nsd
}

# Strip taps pass under the gate rail on local interconnect only.
proc strip_tap {kind y left right} {
    set y1 [expr {$y - 0.085}]
    set y2 [expr {$y + 0.085}]
    if {$kind eq "n"} {
        ntap $left $y1 $right $y2
    } else {
        tap $left $y1 $right $y2 0
    }
    foreach {x1 x2} [list $left [expr {$::gateRail - 0.7}] [expr {$::gateRail + 1.0}] $right] {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        sky130::mcon_draw
    }
}

proc column_via {net y} {
    via2 [dict get $::column $net] $y
}

# Labels go on after flattening.
set pins {}
proc stub {name y via} {
    rect metal3 0 [expr {$y - 0.3}] [expr {$via + 0.3}] [expr {$y + 0.3}]
    lappend ::pins $name $y
}

# Rows of unit cells from the bottom, each on its net's column or, as a dummy, tied to the rail.
# Returns the heights at which each net's drains reach its column.
proc unit_rows {cell x base order rail} {
    set reach [dict create]
    set r 0
    foreach net $order {
        set y [expr {$base + $::pitch * $r}]
        set s [row $cell $x $y]
        set first [lindex $s 0]
        set last [lindex $s end]
        m2 [expr {$first - 0.3}] [expr {$rail + 0.3}] [expr {$y - 1.0}]
        via1 $rail [expr {$y - 1.0}]
        if {$net eq "dummy"} {
            m2 [expr {[lindex $s 1] - 0.3}] [expr {$rail + 0.3}] [expr {$y + 1.0}]
            via1 $rail [expr {$y + 1.0}]
            bars $cell $y [expr {$first + 0.165}] [expr {$rail + 0.15}]
        } else {
            m2 [expr {[dict get $::column $net] - 0.3}] [expr {$last + 0.3}] [expr {$y + 1.0}]
            column_via $net [expr {$y + 1.0}]
            dict lappend reach $net [expr {$y + 1.0}]
            bars $cell $y [expr {$::gateRail - 0.15}] [expr {$last - 0.165}]
        }
        incr r
    }
    return $reach
}

# PMOS ARRAY
# Rows from the bottom. The units are mirrored about the two diode units in rows 9 and
# 10, and the squared distances from the centre add up the same for C1 + C2 as for sum.

set order {dummy us uc1 uc2 us uc2 us us uc1 ud ud uc1 us us uc2 us uc2 uc1 us dummy}
set reach [unit_rows mirror_unit $arrayX $pmosRow $order $vddRail]
set r [llength $order]
set top [expr {$pmosRow + $pitch * ($r - 1)}]

foreach net {ud uc1 uc2 us} {
    set ys [lsort -real [dict get $reach $net]]
    m3 [dict get $column $net] [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}]
}
m1 $gateRail [expr {$pmosRow + $pitch - 2.435}] [expr {$top - $pitch + 2.435}]

# PMOS CASCODES
# Each cascode shares the row of one unit it serves, so its source track runs on into
# that unit's drain track.

foreach {cell net r output} {mirror_sum us 18 sum  mirror_copy uc1 17 c1  mirror_copy uc2 16 c2  mirror_diode ud 10 cg} {
    set y [expr {$pmosRow + $pitch * $r}]
    set s [row $cell $cascodeX $y]
    m2 [expr {[lindex $s 1] - 0.3}] $arrayX [expr {$y + 1.0}]
    bars $cell $y [expr {$biasRail - 0.15}] [expr {[lindex $s end] - 0.165}]
    if {$output eq "cg"} {
        m2 [expr {[lindex $s 0] - 0.3}] [expr {$gateRail + 0.3}] [expr {$y - 1.0}]
        via1 $gateRail [expr {$y - 1.0}]
        column_via cg [expr {$y - 1.0}]
        set cgTop [expr {$y - 1.0}]
    } else {
        m2 [expr {$pinVia - 0.3}] [expr {[lindex $s end] + 0.3}] [expr {$y - 1.0}]
        via2 $pinVia [expr {$y - 1.0}]
        stub $output [expr {$y - 1.0}] $pinVia
    }
}
set vcpPin [expr {$top - 1.0}]
m1 $biasRail [expr {$pmosRow + $pitch * 10 - 2.435}] [expr {$vcpPin + 0.2}]
stack $biasRail $vcpPin
stub vcp $vcpPin $biasRail

# N-WELL AND TAPS
rect nwell 5.5 [expr {$pmosRow - 4.0}] [expr {$vddRail + 1.0}] [expr {$top + 4.0}]
for {set r -1} {$r < [llength $order]} {incr r} {
    strip_tap n [expr {$pmosRow + $pitch * $r + 3.0}] 6.0 [expr {$vddRail + 0.2}]
}
m1 $vddRail [expr {$pmosRow - 3.2}] $height

# NMOS PAIR
# D C C D in five-finger halves, dummy rows above and below.

set order {dummy md mc mc md dummy}
unit_rows mirror_half $halfX $nmosRow $order $vssRail
m3 [dict get $column md] [expr {$nmosRow + $pitch + 0.8}] [expr {$nmosRow + $pitch * 4 + 1.2}]
m3 [dict get $column mc] [expr {$nmosRow + $pitch * 2 + 0.8}] [expr {$nmosRow + $pitch * 3 + 1.2}]
m1 $gateRail [expr {$nmosRow + $pitch - 2.39}] [expr {$nmosRow + $pitch * 4 + 2.39}]

# NMOS CASCODES
set y [expr {$nmosRow + $pitch * 4}]
set s [row mirror_ncascode $cascodeX $y]
m2 [expr {[lindex $s 1] - 0.3}] $halfX [expr {$y + 1.0}]
m2 [expr {$pinVia - 0.3}] [expr {$gateRail + 0.3}] [expr {$y - 1.0}]
via1 $gateRail [expr {$y - 1.0}]
via2 $pinVia [expr {$y - 1.0}]
stub mast [expr {$y - 1.0}] $pinVia
bars mirror_ncascode $y [expr {$biasRail - 0.15}] [expr {[lindex $s end] - 0.165}]

set y [expr {$nmosRow + $pitch * 3}]
set s [row mirror_ncascode $cascodeX $y]
m2 [expr {[lindex $s 1] - 0.3}] $halfX [expr {$y + 1.0}]
m2 [expr {[lindex $s 0] - 0.3}] [expr {[dict get $column cg] + 0.3}] [expr {$y - 1.0}]
column_via cg [expr {$y - 1.0}]
m3 [dict get $column cg] [expr {$y - 1.2}] [expr {$cgTop + 0.2}]
bars mirror_ncascode $y [expr {$biasRail - 0.15}] [expr {[lindex $s end] - 0.165}]

set vrefPin [expr {$nmosRow + $pitch * 2 + 2.0}]
m1 $biasRail [expr {$vrefPin - 0.2}] [expr {$nmosRow + $pitch * 4 + 2.39}]
stack $biasRail $vrefPin
stub vref $vrefPin $biasRail

# SUBSTRATE TAPS
for {set r -1} {$r < [llength $order]} {incr r} {
    strip_tap p [expr {$nmosRow + $pitch * $r + 3.0}] 5.0 [expr {$vssRail + 0.2}]
}
m1 $vssRail 0 [expr {$nmosRow + $pitch * [llength $order] - 2.8}]

# SUPPLY BUSES
rect metal2 [expr {$pinVia - 0.3}] [expr {$height - 1.0}] $width $height
via1 $vddRail [expr {$height - 0.5}]
via2 $pinVia [expr {$height - 0.5}]
stub vdd [expr {$height - 0.5}] $pinVia

rect metal2 [expr {$pinVia - 0.3}] 0 [expr {$vssRail + 0.3}] 1.0
via1 $vssRail 0.5
via2 $pinVia 0.5
stub vss 0.5 $pinVia

# FLATTEN AND LABEL
flatten mirror
load mirror
foreach {name y} $pins {
    pin $name metal3 1.0 $y
}

finish mirror
quit -noprompt
