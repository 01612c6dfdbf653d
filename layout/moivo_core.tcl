# Moivo core layout for Magic in batch, every shape at an explicit coordinate (um)

set out build/layout
file mkdir $out
drc off
snap internal

# helpers
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# The generator puts the lower left corner of its device at the box.
proc device {type name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
}

# Substrate tie ring (psd under contacts, Metal1 on top). Every N+ area that comes later must lie
# within 20 um of such a ring (LU.b), so the OTA rows get rings of their own.
proc ptap_ring {x0 y0 x1 y1 {width 0.8}} {
    set inner [expr {($width - 0.4) / 2.0}]
    foreach side [list \
            [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
            [list $x0 [expr {$y1 - $width}] $x1 $y1] \
            [list $x0 $y0 [expr {$x0 + $width}] $y1] \
            [list [expr {$x1 - $width}] $y0 $x1 $y1]] {
        lassign $side a b c d
        rect psd $a $b $c $d
        rect psc [expr {$a + $inner}] [expr {$b + $inner}] [expr {$c - $inner}] [expr {$d - $inner}]
        rect m1 $a $b $c $d
    }
}

proc write_cell {cell} {
    global out
    gds write $out/$cell.gds
}

# moivo_cap
# Sixteen 28.82 um MIM units in columns C1 C2 C2 C1, so both capacitors share one centroid. Top
# plates are joined per column on TopMetal1, C1 to a bar above the array and C2 to a bar below it,
# so the two nets never cross. Bottom plates are joined by Metal5 bridges to VSS.
# A grounded TopMetal1 shield runs between each C1 and C2 column, because bare plates 2.6 um apart
# coupled 16 fF from LP to BP, a phase error of 0.09 deg on the first integrator.
proc moivo_cap {} {
    load moivo_cap -force
    set plate 30.02
    set row_pitch 31.0
    set columns {BP LP LP BP}
    set column_x {0 33.52 64.52 98.04}
    set index [dict create BP 0 LP 0]

    # units
    foreach net $columns x $column_x {
        for {set row 0} {$row < 4} {incr row} {
            set letter [string index "abcdefgh" [dict get $index $net]]
            dict incr index $net
            set name [expr {$net eq "BP" ? "xc1$letter" : "xc2$letter"}]
            device cap_cmim $name $x [expr {$row * $row_pitch}] w 28.82 l 28.82
        }
    }

    # top plates, one strap per column
    set top [expr {3 * $row_pitch + $plate - 0.8}]
    foreach net $columns x $column_x {
        set middle [expr {$x + $plate / 2.0}]
        if {$net eq "BP"} {
            rect m6 [expr {$middle - 5}] 0.8 [expr {$middle + 5}] 136
        } else {
            rect m6 [expr {$middle - 5}] -11 [expr {$middle + 5}] $top
        }
    }
    set left [expr {[lindex $column_x 0] + $plate / 2.0 - 5}]
    set right [expr {[lindex $column_x 3] + $plate / 2.0 + 5}]
    pin BP m6 $left 130 $right 136
    pin LP m6 $left -11 $right -5

    # bottom plates, Metal5 bridges between neighbours
    for {set column 0} {$column < 4} {incr column} {
        set x [lindex $column_x $column]
        for {set row 0} {$row < 4} {incr row} {
            set y [expr {$row * $row_pitch}]
            if {$column < 3} {
                set next [lindex $column_x [expr {$column + 1}]]
                rect m5 [expr {$x + $plate - 0.5}] [expr {$y + 13}] [expr {$next + 0.5}] [expr {$y + 17}]
            }
            if {$row < 3} {
                rect m5 [expr {$x + 13}] [expr {$y + $plate - 0.5}] [expr {$x + 17}] [expr {$y + $row_pitch + 0.5}]
            }
        }
    }
    pin VSS m5 -6 13 0.5 17

    # shields, 1.7 um of TopMetal1 held 1.7 um from the plates, down to each bridge
    # The vias sit 0.35 um inside the shield for the 0.42 um TopMetal1 enclosure (TV1.d).
    foreach column {0 2} {
        set x [expr {[lindex $column_x $column] + $plate + 0.9}]
        rect m6 $x 0.8 [expr {$x + 1.7}] $top
        for {set row 0} {$row < 4} {incr row} {
            set y [expr {$row * $row_pitch}]
            rect via5 [expr {$x + 0.35}] [expr {$y + 13.5}] [expr {$x + 1.35}] [expr {$y + 16.5}]
        }
    }

    write_cell moivo_cap
}

# moivo_res
# Seven rhigh stripes on a 3 um pitch: dummy, R2a, R2b, R1, R2c, R2d, dummy. R2 runs R2A, a, b
# (top bar), under R1 (bottom bar), c, d (top bar) to R2B. R1 and the R2 ends leave on Metal2, so
# they cross the Metal1 bars and the tie ring. The dummies are tied to the ring at both ends.
proc moivo_res {} {
    load moivo_res -force
    set pitch 3.0
    set length 261
    set names {dummyl xr2a xr2b xr1 xr2c xr2d dummyr}

    # stripes
    for {set stripe 0} {$stripe < 7} {incr stripe} {
        device rhigh [lindex $names $stripe] [expr {$stripe * $pitch - 0.75}] 0 \
            w 1.5 l $length bar 0 guard 0
    }

    # Heads of a stripe at x: Metal1 at x +- 0.73 over y 0.045 to 0.335 (bottom) and 261.525 to
    # 261.815 (top), Metal2 at x +- 0.68 over 0.005 to 0.375 and 261.485 to 261.855.

    # tie ring and dummies
    ptap_ring -4.8 -4.8 22.8 266.8
    foreach x {0 18} {
        rect m1 [expr {$x - 0.73}] -4.0 [expr {$x + 0.73}] 0.335
        rect m1 [expr {$x - 0.73}] 261.525 [expr {$x + 0.73}] 266.0
    }
    box -4.8um 100um -4.0um 101um
    label VSS c m1
    port make

    # R2 chain
    rect m1 2.27 261.525 6.73 262.3
    rect m1 11.27 261.525 15.73 262.3
    rect m1 5.27 -1.5 6.73 0.335
    rect m1 11.27 -1.5 12.73 0.335
    rect m1 5.27 -1.5 12.73 -0.9

    # ports on Metal2
    rect m2 8.32 261.485 9.68 270
    pin VIN m2 8.32 268.5 9.68 270
    foreach {name x} {R2A 3 X 9 R2B 15} {
        rect m2 [expr {$x - 0.68}] -8 [expr {$x + 0.68}] 0.375
        pin $name m2 [expr {$x - 0.68}] -8 [expr {$x + 0.68}] -6.5
    }

    write_cell moivo_res
}

# cells, leaves first
moivo_cap
moivo_res

quit -noprompt
