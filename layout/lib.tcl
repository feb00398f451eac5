# DRAWING HELPERS
# Coordinates are in um, on the 5 nm grid. A script empties and enters its cell's folder
# with start CELL before it draws, so that no cell saved by an earlier run is loaded again.

set root [file normalize [file join [file dirname [info script]] ..]]

proc start {cell} {
    set out [file join $::root build layout $cell]
    file delete -force $out
    file mkdir $out
    cd $out
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {x y width height} {
    box values [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]] \
        [um [expr {$x + $width / 2.0}]] [um [expr {$y + $height / 2.0}]]
}

proc via1 {x y} {
    centred $x $y 0.26 0.26
    sky130::via1_draw
}

proc via2 {x y} {
    centred $x $y 0.28 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    centred $x $y 0.32 0.32
    sky130::via3_draw
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc m1 {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc m2 {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc m3 {x y1 y2} {
    rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc tap {x1 y1 x2 y2 {contacted 1}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_draw
    if {$contacted} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        sky130::mcon_draw
    }
}

# DEVICE CELLS
# Each generator draws about the origin of its own cell.

proc device {cell generator parameters} {
    load $cell
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc pin {name layer x y} {
    centred $x $y 0.2 0.2
    label $name c $layer
    port make
}

# SAVE AND CHECK
# The checks read the written GDS back in a fresh process. Extraction comes first: after
# a drc(full) check, Magic extracts no poly resistors. Magic exits with 0 even when a script
# fails, so a clean cell leaves the file CELL.clean for make to find.
proc finish {cell} {
    load $cell
    select top cell
    set size [box size]
    puts [format "%s: %.2f x %.2f um" $cell [magic::i2u [lindex $size 0]] [magic::i2u [lindex $size 1]]]
    save $cell.mag
    gds write $cell.gds
    set checks [string map [list @cell $cell] {
        gds read @cell.gds
        load @cell
        select top cell
        file mkdir extraction
        extract path extraction
        extract all
        ext2spice lvs
        ext2spice -p extraction -o @cell_lvs.spice
        drc euclidean on
        drc style drc(full)
        drc check
        drc catchup
        set errors [drc list count total]
        puts "DRC errors, drc(full): $errors"
        foreach {rule boxes} [drc listall why] {
            puts "  $rule: [llength $boxes]"
        }
        quit -noprompt
    }]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set log [exec magic -dnull -noconsole -rcfile $rcfile << $checks 2>@1]
    puts $log
    if {![regexp {DRC errors, drc\(full\): 0\n} $log] || ![file exists ${cell}_lvs.spice]} {
        exit 1
    }
    close [open $cell.clean w]
}
