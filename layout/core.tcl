source [file join [file dirname [info script]] lib.tcl]
foreach cell {loop array sinks mirror} {
    addpath [file join $root build layout $cell]
}
start core
load core

# PLACEMENT
# The array sits over the sinks and the loop, so each position runs straight down to its
# pair; the mirror sits beside the loop at the height of its C and sum pins.
place loop 0 0
place sinks 0 60
place array 0 155
place mirror 110 -131.8

# ROUTING
# Metal3 runs vertically in the channels, metal4 horizontally over the cells, which hold
# nothing on metal4 but the loop's compensation capacitors.
proc m4 {x1 x2 y} {
    rect metal4 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc turn {x y} {
    via3 $x $y
}

# A via stack from metal2 or metal1 up to metal4, with metal3 enough for its minimum area.
proc landing {x y {from 2}} {
    if {$from == 1} {
        via1 $x $y
    }
    via2 $x $y
    centred $x $y 0.6 0.6
    paint metal3
    via3 $x $y
}

# A vertical on metal3 from a pin down or up to a track, then metal4 along the track.
proc drop {x from to} {
    m3 $x $from $to
    turn $x $to
}

# POSITIONS
# Each position joins its array output, its sink and its gate in the loop; side 2 mirrors side 1.
foreach {side pa pb} {-1 pa1 pb1  1 pa2 pb2} {
    set array_a [expr {60.0 * $side}]
    set array_b [expr {40.0 * $side}]
    set sink_a [expr {25.0 * $side}]
    set sink_b [expr {14.0 * $side}]
    m3 $array_a 92.0 [expr {$side < 0 ? 8.7 : 11.1}]
    m3 $array_b 92.0 0.0
    drop $sink_a 70.25 74.0
    turn $array_a 74.0
    m4 $array_a $sink_a 74.0
    drop $sink_b 70.25 76.0
    turn $array_b 76.0
    m4 $array_b $sink_b 76.0
    turn $array_b 0.0
    m4 $array_b [expr {38.2 * $side}] 0.0
    turn [expr {38.2 * $side}] 0.0
}
turn -60.0 8.7
m4 -60.0 -29.95 8.7
turn -29.95 8.7
turn 60.0 11.1
m4 29.95 60.0 11.1
turn 29.95 11.1

# MASTER
drop 3.0 92.0 80.0
drop 0.0 70.25 80.0
m4 0.0 100.0 80.0
m3 100.0 -102.8 80.0
turn 100.0 80.0
turn 100.0 -102.8
m4 100.0 110.5 -102.8
turn 110.5 -102.8

# C, SUM AND THE CASCODE LEVEL
turn 8.75 9.5
m4 8.75 96.0 9.5
turn 96.0 9.5
m3 96.0 9.5 15.2
turn 96.0 15.2
m4 96.0 110.5 15.2
turn 110.5 15.2

turn 33.45 10.3
m4 33.45 98.0 10.3
turn 98.0 10.3
m3 98.0 9.2 10.3
turn 98.0 9.2
m4 98.0 110.5 9.2
turn 110.5 9.2

landing 17.0 21.2
m4 17.0 110.5 21.2
turn 110.5 21.2

m3 -9.0 86.0 92.0
drop -3.0 92.0 84.0
m4 -3.0 102.0 84.0
m3 102.0 27.2 84.0
turn 102.0 84.0
turn 102.0 27.2
m4 102.0 110.5 27.2
turn 110.5 27.2

# SUPPLIES
drop 9.0 92.0 86.0
m4 9.0 104.0 86.0
m3 104.0 -13.3 86.0
turn 104.0 86.0
turn 104.0 34.2
m4 104.0 110.5 34.2
turn 110.5 34.2
drop 6.0 49.75 40.0
m4 6.0 104.0 40.0
turn 104.0 40.0
landing -11.5 -13.3 1
m4 -11.5 104.0 -13.3
turn 104.0 -13.3

drop -6.0 49.75 42.0
m4 -6.0 106.0 42.0
m3 106.0 -131.3 42.0
turn 106.0 42.0
landing 37.5 -40.5 1
m4 37.5 106.0 -40.5
turn 106.0 -40.5
turn 106.0 -131.3
m4 106.0 110.5 -131.3
turn 110.5 -131.3

# PORTS
# Every port is labelled on a shape of the top cell over its pin or wire.
proc terminal {name layer x y} {
    centred $x $y 0.3 0.3
    paint $layer
    pin $name $layer $x $y
}
terminal vdd metal4 50.0 86.0
terminal vss metal4 50.0 42.0
terminal ib metal3 -9.0 87.0
terminal vcp metal4 50.0 84.0
terminal vref metal3 110.5 -111.8
terminal pa1 metal4 -50.0 74.0
terminal pb1 metal4 -30.0 76.0
terminal pa2 metal4 50.0 74.0
terminal pb2 metal4 30.0 76.0
terminal c1 metal4 60.0 9.5
terminal c2 metal4 70.0 10.3
terminal sum metal4 60.0 21.2
terminal sp metal2 -5.0 -11.3
terminal sq1 metal2 -28.2 6.0
terminal sq2 metal2 28.2 6.0
foreach {name x} {sa1 -21.0 gate_p -16.0 sb1 -10.0 ctl_p -8.0 smp -2.0 smn 2.0 ctl_n 8.0 \
        sb2 10.0 gate_n 16.0 sa2 21.0} {
    m3 $x 47.0 49.75
    terminal $name metal3 $x 47.5
}

finish core
quit -noprompt
