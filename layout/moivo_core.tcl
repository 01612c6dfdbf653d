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

# rounded to the 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc grid_rect {layer x0 y0 x1 y1} {
    rect $layer [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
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

# via pads and well ties, for the OTA rows
proc via1_pad {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# N-well tie strip (nsd under contacts, Metal1 on top)
proc ntap_strip {x0 y0 x1} {
    rect nsd $x0 $y0 $x1 [expr {$y0 + 0.8}]
    rect nsc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y0 + 0.6}]
    rect m1 $x0 $y0 $x1 [expr {$y0 + 0.8}]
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

# moivo_core
# The Q-and-bias row lies along the bottom. Over it a channel holds the top-level wires, and above the
# channel stand the capacitor array, the integrator array turned half a turn so that its pins face
# the channel, and the resistor array with its X pin right over the X pin of the row below.
# Channel wires run on Metal5 along fixed levels and drop on Metal4 to the pins. X, BP and LP only
# cross supplies, VREF and the bias lines, and VSS runs between BP and LP. The segment enables
# leave the integrator pins upwards on Metal4, over their own trunks, to the top edge.

namespace eval core {
    variable tracks {}
}

proc core::paint {layer x0 y0 x1 y1} {
    rect $layer [on_grid [expr {min($x0, $x1)}]] [on_grid [expr {min($y0, $y1)}]] \
        [on_grid [expr {max($x0, $x1)}]] [on_grid [expr {max($y0, $y1)}]]
}

proc core::square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc core::via {layer x y} {
    square $layer $x $y 0.32
}

proc core::vline {layer x y0 y1} {
    paint $layer [expr {$x - 0.16}] [expr {min($y0, $y1) - 0.16}] [expr {$x + 0.16}] [expr {max($y0, $y1) + 0.16}]
}

proc core::hline {layer y x0 x1} {
    paint $layer [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.16}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.16}]
}

# Metal5 track at a level between two x. Every piece is kept with its net, so that two nets
# placed on one level stop the script instead of shorting.
proc core::track {net level x0 x1} {
    variable tracks
    set low [expr {min($x0, $x1) - 0.25}]
    set high [expr {max($x0, $x1) + 0.25}]
    foreach piece $tracks {
        lassign $piece other other_level other_low other_high
        if {$other ne $net && $other_level == $level && $low < $other_high + 0.5 && $other_low < $high + 0.5} {
            error "moivo_core: $net and $other meet on the level at y = $level"
        }
    }
    lappend tracks [list $net $level $low $high]
    paint m5 $low [expr {$level - 0.25}] $high [expr {$level + 0.25}]
}

# Metal4 from y down or up to a level, with the via onto its track
proc core::drop {x y level} {
    vline m4 $x $y $level
    via via4 $x $level
}

# TopMetal1 onto Metal5 and Metal4: the TopVia1 at (x, y), the Metal4 end 2 um below it
proc core::top_via {x y} {
    square via5 $x $y 0.62
    paint m5 [expr {$x - 0.31}] [expr {$y - 2.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via via4 $x [expr {$y - 2.0}]
    return [expr {$y - 2.0}]
}

proc core::box_of {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    return $values
}

proc core::place {cell name orientation x y} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$orientation == 0} {
        getcell $cell
    } else {
        getcell $cell $orientation
    }
    identify $name
    select clear
}

proc core::centre {shape} {
    lassign $shape layer x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

proc moivo_core {} {
    global qbias_pins int_pins
    set core::tracks {}
    lassign [core::box_of moivo_cap] cap_x0 cap_y0 cap_x1 cap_y1
    lassign [core::box_of moivo_res] res_x0 res_y0 res_x1 res_y1
    lassign [core::box_of moivo_qbias] qbias_x0 qbias_y0 qbias_x1 qbias_y1
    lassign [core::box_of moivo_int] int_x0 int_y0 int_x1 int_y1
    load moivo_core -force

    # floorplan
    set row_y 50.0
    set levels [dict create X 47.5 BP 47.5 VSS 45.5 LP 43.5 VDD 41.5 pb_a 41.5 VREF 39.5 IQ 39.5 pb_b 37.5]
    set cap_left 1.0
    set cap_dx [expr {$cap_left - $cap_x0}]
    set cap_dy [expr {$row_y - $cap_y0}]
    set int_left [expr {$cap_left + $cap_x1 - $cap_x0 + 5.0}]
    set int_right [expr {$int_left + $int_x1 - $int_x0}]
    lassign [core::centre [dict get $qbias_pins X]] qbias_x
    set res_dx [expr {$qbias_x - 9.0}]
    set res_dy [expr {$row_y - $res_y0}]
    if {$res_dx + $res_x0 < $int_right + 3.0} {
        error "moivo_core: the integrator array ends at $int_right, into the resistor array"
    }
    set top [expr {$row_y + max($int_y1 - $int_y0, $res_y1 - $res_y0, $cap_y1 - $cap_y0)}]
    core::place moivo_qbias xqbias 0 [expr {-$qbias_x0}] [expr {-$qbias_y0}]
    core::place moivo_cap xcap 0 $cap_left $row_y
    core::place moivo_int xint 180 $int_left $row_y
    core::place moivo_res xres 0 [expr {$res_dx + $res_x0}] $row_y
    set right [expr {max($qbias_x1 - $qbias_x0, $res_dx + $res_x1)}]

    # pins of the row below and of the turned array, in core coordinates
    set below {}
    dict for {net shape} $qbias_pins {
        lassign [core::centre $shape] x y
        dict set below $net [list [expr {$x - $qbias_x0}] [expr {$y - $qbias_y0}]]
    }
    set above {}
    dict for {net shape} $int_pins {
        lassign [core::centre $shape] x y
        dict set above $net [list [expr {$int_left + $int_x1 - $x}] [expr {$row_y + $int_y1 - $y}]]
    }
    foreach {pins} [list $below $above] {
        dict for {net place} $pins {
            core::via via3 {*}$place
        }
    }

    # nets that the channel joins
    foreach net {X VREF VDD VSS pb_b} {
        lassign [dict get $below $net] x y
        core::drop $x $y [dict get $levels $net]
    }
    foreach net {X BP LP VREF VDD VSS pb_a pb_b} {
        lassign [dict get $above $net] x y
        core::drop $x $y [dict get $levels $net]
    }
    foreach net {X VREF VDD VSS pb_b} {
        core::track $net [dict get $levels $net] [lindex [dict get $above $net] 0] [lindex [dict get $below $net] 0]
    }

    # BP from the row below into the left C1 column, and out of the right one into the channel
    # Each stub leaves a C1 strap on TopMetal1 at the foot of the array and drops outside the plates.
    set strap_y [expr {$cap_dy + 2.5}]
    lassign [dict get $below BP] x y
    rect m6 [on_grid [expr {$x - 1.0}]] [on_grid [expr {$strap_y - 1.5}]] \
        [on_grid [expr {$cap_dx + 12.0}]] [on_grid [expr {$strap_y + 1.5}]]
    core::vline m4 $x $y [core::top_via $x $strap_y]
    set x [expr {$cap_dx + $cap_x1 + 2.0}]
    rect m6 [on_grid [expr {$cap_dx + 116.0}]] [on_grid [expr {$strap_y - 1.5}]] \
        [on_grid [expr {$x + 1.0}]] [on_grid [expr {$strap_y + 1.5}]]
    core::drop $x [core::top_via $x $strap_y] [dict get $levels BP]
    core::track BP [dict get $levels BP] $x [lindex [dict get $above BP] 0]

    # LP from the foot of its TopMetal1 bar
    set x [expr {$cap_dx + 117.0}]
    core::drop $x [core::top_via $x [expr {$cap_dy - 8.0}]] [dict get $levels LP]
    core::track LP [dict get $levels LP] $x [lindex [dict get $above LP] 0]

    # VSS into the bottom plates, on Metal5 from the right column
    set x [expr {$cap_dx + $cap_x1 + 3.5}]
    core::paint m5 [expr {$cap_dx + 127.8}] [expr {$cap_dy + 13.0}] [expr {$x + 0.7}] [expr {$cap_dy + 17.0}]
    core::via via4 $x [expr {$cap_dy + 13.5}]
    core::drop $x [expr {$cap_dy + 13.5}] [dict get $levels VSS]
    core::track VSS [dict get $levels VSS] $x [lindex [dict get $above VSS] 0]

    # VSS into the tie ring of the resistor array, up its left side from Metal1 to Metal4
    set x [expr {$res_dx - 4.4}]
    set y [expr {$res_dy + 2.0}]
    core::via via1 $x $y
    core::vline m2 $x $y [expr {$y + 0.8}]
    core::via via2 $x [expr {$y + 0.8}]
    core::vline m3 $x [expr {$y + 0.8}] [expr {$y + 1.6}]
    core::via via3 $x [expr {$y + 1.6}]
    core::drop $x [expr {$y + 1.6}] [dict get $levels VSS]

    # X of the resistor array, straight down onto the X pin of the row below
    lassign [dict get $below X] x y
    set y [expr {$res_dy - 7.25}]
    core::via via2 $x [expr {$y + 0.25}]
    core::vline m3 $x [expr {$y + 0.25}] [expr {$y - 1.2}]
    core::via via3 $x [expr {$y - 1.2}]
    core::vline m4 $x [expr {$y - 1.2}] [dict get $levels X]

    # pb_a back along the channel to the left end of the row below
    lassign [dict get $below pb_a] x y
    core::drop $x $y [dict get $levels pb_a]
    core::track pb_a [dict get $levels pb_a] $x [lindex [dict get $above pb_a] 0]

    # enables up to the top edge
    dict for {net place} $above {
        if {[string match ON_* $net] || [string match OFF_* $net]} {
            lassign $place x y
            core::vline m4 $x $y [expr {$top - 0.16}]
            pin $net m4 [on_grid [expr {$x - 0.16}]] [on_grid [expr {$top - 1.0}]] [on_grid [expr {$x + 0.16}]] $top
        }
    }

    # bias inputs at the sides
    lassign [dict get $below IINTA] x y
    core::hline m4 $y 0.16 $x
    pin IINTA m4 0 [on_grid [expr {$y - 0.16}]] 1.0 [on_grid [expr {$y + 0.16}]]
    lassign [dict get $below IINTB] x y
    core::hline m4 $y $x [expr {$right - 0.16}]
    pin IINTB m4 [on_grid [expr {$right - 1.0}]] [on_grid [expr {$y - 0.16}]] $right [on_grid [expr {$y + 0.16}]]
    lassign [dict get $below IQ] x y
    core::drop $x $y [dict get $levels IQ]
    core::track IQ [dict get $levels IQ] 0.25 $x
    pin IQ m5 0 [expr {[dict get $levels IQ] - 0.25}] 1.0 [expr {[dict get $levels IQ] + 0.25}]

    # labels on the channel tracks
    foreach {net x} [list X [expr {$qbias_x - 10.0}] BP [expr {$cap_dx + $cap_x1 + 10.0}] \
            LP [expr {$cap_dx + $cap_x1 + 10.0}] VSS [expr {$qbias_x - 20.0}] \
            VDD [expr {$qbias_x - 20.0}] VREF [expr {$qbias_x - 20.0}]] {
        set level [dict get $levels $net]
        pin $net m5 [on_grid $x] [expr {$level - 0.25}] [on_grid [expr {$x + 1.0}]] [expr {$level + 0.25}]
    }

    # ports of the resistor array, on its own Metal2 pins
    foreach {net x y} {VIN 9.0 269.25 R2A 3.0 -7.25 R2B 15.0 -7.25} {
        set x [expr {$res_dx + $x}]
        set y [expr {$res_dy + $y}]
        pin $net m2 [on_grid [expr {$x - 0.68}]] [on_grid [expr {$y - 0.75}]] \
            [on_grid [expr {$x + 0.68}]] [on_grid [expr {$y + 0.75}]]
    }

    puts "moivo_core bounding box: 0 0 [on_grid $right] [on_grid $top]"
    write_cell moivo_core
}

# cells, leaves first
moivo_cap
moivo_res
source layout/moivo_qbias.tcl
set qbias_pins [moivo_qbias]
source layout/moivo_int.tcl
set int_pins [moivo_int]
moivo_core

quit -noprompt
