source [file join [file dirname [info script]] lib.tcl]
start array

# DEVICE CELLS
# Units have gate contacts on top only. The source strips then drop straight onto the
# tap strip below each row. Cascodes have their gate contacts at the bottom.

device array_unit sky130_fd_pr__pfet_01v8 {w 4 l 10 nf 16 guard 0 botc 0}
device array_cascode sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.5 nf 8 guard 0 topc 0}
device array_master sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.5 nf 4 guard 0 topc 0}
device array_replica sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.5 nf 2 guard 0 topc 0}

load array_parts

# FLOOR PLAN
# The origin is the centre of the cell. Rows are 5.4 um apart, and row 10 is the diode.

set half_width 88.0
set bottom -63.5
set top 63.5
set pitch 5.4
set first_row [expr {$bottom + 12.5}]
set cascode_row [expr {$bottom + 6.5}]
set source_track [expr {$cascode_row + 1.3}]
set drain_track [expr {$cascode_row - 0.9}]
set gate_line [expr {$cascode_row - 2.14}]
set bottom_tap [expr {$bottom + 3.2}]

# Row order, bottom to top
set rows {dummy ua1 ub1 ua2 ub2 um ub2 ua2 ub1 ua1 ur ua1 ub1 ua2 ub2 um ub2 ua2 ub1 ua1 dummy}
set column [dict create ua1 -60.0 ub1 -40.0 ur -14.0 ib -9.0 um 12.0 ub2 40.0 ua2 60.0]

proc row_y {i} {
    return [expr {$::first_row + $::pitch * $i}]
}

# Strip k of a unit; the even strips are sources on vdd.
proc strip {k} {
    return [expr {-82.32 + 10.29 * $k}]
}

proc ntap {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint nsubdiffcont
    box grow e 0.08um
    box grow w 0.08um
    paint locali
    box grow e 0.04um
    box grow w 0.04um
    paint nsubdiff
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::mcon_draw
}

proc wide_m3 {x y1 y2} {
    rect metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# Tap strip under row i, strapped in metal1 out to the side rails.
proc row_tap {i} {
    set y [expr {[row_y $i] - 2.63}]
    ntap -84.0 [expr {$y - 0.085}] 84.0 [expr {$y + 0.085}]
    rect metal1 -$::half_width [expr {$y - 0.15}] $::half_width [expr {$y + 0.15}]
}

# UNIT ROWS

for {set i 0} {$i < [llength $rows]} {incr i} {
    set net [lindex $rows $i]
    set y [row_y $i]
    place array_unit 0 $y
    row_tap $i
    rect metal1 -82.2 [expr {$y + 2.01}] 82.2 [expr {$y + 2.27}]

    # Dummy strips, gate bar and both taps merge into one piece of metal1 on vdd.
    if {$net eq "dummy"} {
        for {set k 0} {$k <= 16} {incr k} {
            set x [strip $k]
            rect metal1 [expr {$x - 0.115}] [expr {$y - 2.6}] [expr {$x + 0.115}] [expr {$y + 2.1}]
        }
        rect metal1 -82.435 [expr {$y + 2.01}] 82.435 [expr {$y + $pitch - 2.6}]
        continue
    }

    for {set k 0} {$k <= 16} {incr k} {
        set x [strip $k]
        if {$k % 2} {
            via1 $x [expr {$y - 0.18}]
        } else {
            rect metal1 [expr {$x - 0.115}] [expr {$y - 2.6}] [expr {$x + 0.115}] [expr {$y - 2.1}]
        }
    }
    m2 [expr {[strip 1] - 0.2}] [expr {[strip 15] + 0.2}] [expr {$y - 0.18}]
    via2 [dict get $column $net] [expr {$y - 0.18}]
    stack [dict get $column ib] [expr {$y + 2.14}]
}
row_tap [llength $rows]

# DRAIN COLUMNS
# Each column runs from its highest row down to the source track of its cascode.

foreach net {ua1 ub1 ur um ub2 ua2} {
    set highest [lindex [lsearch -all $rows $net] end]
    set y [expr {[row_y $highest] - 0.18}]
    wide_m3 [dict get $column $net] $source_track $y
}
wide_m3 [dict get $column ib] $bottom [expr {[row_y 19] + 2.14}]

# CASCODES
# Sources on the even strips, drains on the odd ones.

proc cascode {cell x fingers source_to drain_to} {
    place $cell $x $::cascode_row
    set strips {}
    for {set j 0} {$j <= $fingers} {incr j} {
        set s [expr {$x + 0.79 * ($j - $fingers / 2.0)}]
        lappend strips $s
        via1 $s [expr {$j % 2 ? $::drain_track : $::source_track}]
    }
    set left [expr {[lindex $strips 0] - 0.2}]
    set right [expr {[lindex $strips end] + 0.2}]
    m2 [expr {min($left, $source_to - 0.3)}] [expr {max($right, $source_to + 0.3)}] $::source_track
    via2 $source_to $::source_track
    set left [expr {[lindex $strips 1] - 0.2}]
    set right [expr {[lindex $strips end-1] + 0.2}]
    m2 [expr {min($left, $drain_to - 0.3)}] [expr {max($right, $drain_to + 0.3)}] $::drain_track
    via2 $drain_to $::drain_track
}

foreach x {-60.0 -40.0 40.0 60.0} {
    cascode array_cascode $x 8 $x $x
    wide_m3 $x $bottom $drain_track
}
cascode array_replica -11.5 2 [dict get $column ur] [dict get $column ib]
cascode array_master 6.5 4 [dict get $column um] 3.0
wide_m3 3.0 $bottom $drain_track

# CASCODE GATE LINE
rect metal1 -64.0 [expr {$gate_line - 0.13}] 64.0 [expr {$gate_line + 0.13}]
stack -3.0 $gate_line
wide_m3 -3.0 $bottom $gate_line

# VDD
# Taps close every row, and the ring sits 3 um outside the n-well to keep the well
# edge clear of the cell boundary.

ntap -84.0 [expr {$bottom_tap - 0.085}] 84.0 [expr {$bottom_tap + 0.085}]
rect metal1 -$half_width [expr {$bottom_tap - 0.3}] $half_width [expr {$bottom_tap + 0.3}]
foreach side {-1 1} {
    rect metal1 [expr {87.0 * $side}] [expr {$bottom_tap - 0.3}] [expr {88.0 * $side}] $top
}
rect metal1 -$half_width [expr {$top - 1.0}] $half_width $top
stack 9.0 $bottom_tap
wide_m3 9.0 $bottom $bottom_tap

rect nwell -85.0 [expr {$bottom + 2.5}] 85.0 [expr {$top - 3.0}]

# FLATTEN AND LABEL
flatten array
load array

set label_y [expr {$bottom + 0.75}]
foreach {name x} {pa1 -60.0 pb1 -40.0 ib -9.0 vcp -3.0 mast 3.0 vdd 9.0 pb2 40.0 pa2 60.0} {
    pin $name metal3 $x $label_y
}

finish array
quit -noprompt
