source [file join [file dirname [info script]] lib.tcl]
start sinks

# DEVICE CELLS
# The cells are placed and then flattened into one leaf cell.

device sinks_side sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 18 guard 0}
device sinks_master sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 4 guard 0}
device sinks_cascode sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.5 nf 8 guard 0}
device sinks_follower sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.5 nf 2 guard 0}

load sinks_parts

# TRACKS
# Row S holds the sinks about y = rowS, row K the cascodes about y = rowK. Metal2 tracks
# run along the rows over the diffusion, gate lines over the poly contacts, and metal3
# columns carry every net across the rows to its pin.

set edge 31.6
set bottom -10.75
set top 10.75
set rowS -5.25
set rowK [expr {$rowS + 9.0}]
set sinkPitch 1.29
set cascodePitch 0.79
set gateOffset 2.275

set track [dict create vss -1.2 sa1 0.0 sa2 0.0 smp 0.0 sb1 1.2 sb2 1.2 smn 1.2]
set gate [dict create sa1 ctl_p sb2 ctl_p smp ctl_p sb1 ctl_n sa2 ctl_n smn ctl_n]

proc column {x y1 y2} {
    rect metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

proc gate_via {x row net} {
    if {$net in {ctl_p gate_n}} {
        via1 $x [expr {$row - $::gateOffset}]
    } else {
        via1 $x [expr {$row + $::gateOffset}]
    }
}

# SINK ROWS
# Strip nets run left to right; a finger takes the net of its drain strip, so the
# fingers on each side of a drain share its gate. Dummy fingers tie their gate to the
# outer vss strip with a short metal1 jumper.
proc sink_row {cell centre nets} {
    place $cell $centre $::rowS
    set count [expr {[llength $nets] - 1}]
    set first [expr {$centre - $count / 2.0 * $::sinkPitch}]
    set last [expr {$centre + $count / 2.0 * $::sinkPitch}]
    set j 0
    foreach net $nets {
        via1 [expr {$first + $j * $::sinkPitch}] [expr {$::rowS + [dict get $::track $net]}]
        incr j
    }
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$first + ($k + 0.5) * $::sinkPitch}]
        set left [lindex $nets $k]
        set right [lindex $nets [expr {$k + 1}]]
        set drain [expr {$left eq "vss" ? $right : $left}]
        if {$drain ne "vss"} {
            gate_via $x $::rowS [dict get $::gate $drain]
        } elseif {$k == 0} {
            rect metal1 [expr {$first - 0.115}] [expr {$::rowS + 1.9}] \
                [expr {$x - 0.1}] [expr {$::rowS + 2.39}]
        } else {
            rect metal1 [expr {$x + 0.1}] [expr {$::rowS + 1.9}] \
                [expr {$last + 0.115}] [expr {$::rowS + 2.39}]
        }
    }
    foreach net [lsort -unique $nets] {
        if {$net ne "vss"} {
            m2 [expr {$first - 0.2}] [expr {$last + 0.2}] \
                [expr {$::rowS + [dict get $::track $net]}]
        }
    }
}

# A1 B1 B1 A1 in pairs of fingers on each side, mirrored across the centre; the
# master fingers sit at the centre as MP MN MN MP.
sink_row sinks_side -15.48 {vss vss sa1 vss sb1 vss sb1 vss sa1 vss sa1 vss sb1 vss sb1 vss sa1 vss vss}
sink_row sinks_master 0.0 {smp vss smn vss smp}
sink_row sinks_side 15.48 {vss vss sa2 vss sb2 vss sb2 vss sa2 vss sa2 vss sb2 vss sb2 vss sa2 vss vss}

m2 -27.45 27.45 [expr {$rowS - 1.2}]
m2 -27.45 27.45 [expr {$rowS - $gateOffset}]
m2 -27.45 27.45 [expr {$rowS + $gateOffset}]

# SUBSTRATE TIE
tap -27.4 [expr {$rowS - 3.085}] 27.4 [expr {$rowS - 2.915}]
rect metal1 -$edge [expr {$rowS - 3.25}] $edge [expr {$rowS - 2.75}]
foreach x {-26.0 0.0 26.0} {
    stack $x [expr {$rowS - 3.0}]
    column $x [expr {$rowS - 3.3}] [expr {$rowS - 0.9}]
    via2 $x [expr {$rowS - 1.2}]
}

# CASCODE WELLS
# Sources take even strips and drains odd ones. Each well is tied to its source by a
# tap column on either side.
proc cascode_well {cell centre count source drain gate} {
    place $cell $centre $::rowK
    set first [expr {$centre - $count / 2.0 * $::cascodePitch}]
    set ys [expr {$::rowK - 1.2}]
    set yd [expr {$::rowK + 1.2}]
    for {set j 0} {$j <= $count} {incr j} {
        via1 [expr {$first + $j * $::cascodePitch}] [expr {$j % 2 ? $yd : $ys}]
    }
    for {set k 0} {$k < $count} {incr k} {
        gate_via [expr {$first + ($k + 0.5) * $::cascodePitch}] $::rowK $gate
    }
    set offset [expr {$count * 0.395 + 0.69}]
    foreach x [list [expr {$centre - $offset}] [expr {$centre + $offset}]] {
        tap [expr {$x - 0.085}] [expr {$::rowK - 2.6}] [expr {$x + 0.085}] [expr {$::rowK + 2.6}]
        via1 $x $ys
    }
    m2 [expr {$centre - $offset - 0.2}] [expr {$centre + $offset + 0.2}] $ys
    set reach [expr {($count / 2.0 - 0.5) * $::cascodePitch + 0.2}]
    m2 [expr {$centre - $reach}] [expr {$centre + $reach}] $yd
}

foreach {x cell count source drain gate} {
    -23.435 sinks_cascode 8 sa1 pa1 gate_p
    -12.165 sinks_cascode 8 sb1 pb1 gate_n
    -3.265 sinks_follower 2 smp mast gate_p
    3.265 sinks_follower 2 smn mast gate_n
    12.165 sinks_cascode 8 sb2 pb2 gate_p
    23.435 sinks_cascode 8 sa2 pa2 gate_n
} {
    cascode_well $cell $x $count $source $drain $gate
}
m2 -3.465 3.465 [expr {$rowK + 1.2}]
m2 -27.45 27.45 [expr {$rowK - $gateOffset}]
m2 -27.45 27.45 [expr {$rowK + $gateOffset}]

# DEEP N-WELL AND WELL DIVIDERS
set wellBottom [expr {$rowS + 4.5}]
set wellTop [expr {$rowS + 13.5}]
box values [um -29.1] [um $wellBottom] [um 29.1] [um $wellTop]
sky130::deep_nwell_draw
foreach x {-17.8 -6.53 0.0 6.53 17.8} {
    rect nwell [expr {$x - 1.0}] $wellBottom [expr {$x + 1.0}] $wellTop
}
set ring [expr {$wellBottom - 0.03}]
box values [um 5.5] [um [expr {$ring - 0.085}]] [um 6.5] [um [expr {$ring + 0.085}]]
sky130::mcon_draw
stack 6.0 $ring

# PIN COLUMNS
foreach {x net y} [list \
    -21.0 sa1 [expr {$rowK - 1.2}] \
    -16.0 gate_p [expr {$rowK + $gateOffset}] \
    -10.0 sb1 [expr {$rowK - 1.2}] \
    -8.0 ctl_p [expr {$rowS - $gateOffset}] \
    -6.0 vss [expr {$rowS - 1.2}] \
    -2.0 smp [expr {$rowK - 1.2}] \
    2.0 smn [expr {$rowK - 1.2}] \
    6.0 vdd $ring \
    8.0 ctl_n [expr {$rowS + $gateOffset}] \
    10.0 sb2 [expr {$rowK - 1.2}] \
    16.0 gate_n [expr {$rowK - $gateOffset}] \
    21.0 sa2 [expr {$rowK - 1.2}]] {
    column $x $bottom [expr {$y + 0.3}]
    via2 $x $y
}
foreach {x net} {-21.0 sa1 -10.0 sb1 -2.0 smp 2.0 smn 10.0 sb2 21.0 sa2} {
    via2 $x [expr {$rowS + [dict get $track $net]}]
}
stack -6.0 [expr {$rowS - 3.0}]

foreach x {-25.0 -14.0 0.0 14.0 25.0} {
    column $x [expr {$rowK + 0.9}] $top
    via2 $x [expr {$rowK + 1.2}]
}

# FLATTEN AND LABEL
flatten sinks
load sinks

foreach {net x} {
    sa1 -21.0 gate_p -16.0 sb1 -10.0 ctl_p -8.0 vss -6.0 smp -2.0
    smn 2.0 vdd 6.0 ctl_n 8.0 sb2 10.0 gate_n 16.0 sa2 21.0
} {
    pin $net metal3 $x [expr {$bottom + 0.75}]
}
foreach {net x} {pa1 -25.0 pb1 -14.0 mast 0.0 pb2 14.0 pa2 25.0} {
    pin $net metal3 $x [expr {$top - 0.75}]
}

finish sinks
quit -noprompt
