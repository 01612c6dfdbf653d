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

# via stacks and well ties, for the OTA rows
proc via2_pad {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via1_pad {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc bus {y x0 x1} {
    rect m3 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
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

# simple OTA
# PMOS pair (dummy A B B A dummy) in its own n-well on the common source, NMOS mirror, PMOS tail,
# single-finger units. Each row sends its gates to Metal3 buses on one side and its sources and
# drains on the other, so Metal2 lines of different nets never share a column. The offsets are
# those of the kit's generator with the gate contact on one side (topc 0 on PMOS, botc 0 on NMOS),
# and they need l of at least 0.6 um, because the dummy gate ties and gate risers sit on the pad.
proc simple_ota {cell pair_w pair_l mirror_w mirror_l tail_w tail_l} {
    load $cell -force
    set gap 1.2
    set margin 4.0

    # columns
    set pair_pitch [expr {$pair_l + 0.68 + $gap}]
    set mirror_pitch [expr {$mirror_l + 0.68 + $gap}]
    set tail_pitch [expr {$tail_l + 0.68 + $gap}]
    set pair_span [expr {6 * $pair_pitch}]
    set mirror_span [expr {4 * $mirror_pitch}]
    set tail_span [expr {3 * $tail_pitch}]
    set span [expr {max($pair_span, $mirror_span, $tail_span)}]
    set pair_x [expr {$margin + ($span - $pair_span) / 2.0}]
    set mirror_x [expr {$margin + ($span - $mirror_span) / 2.0}]
    set tail_x [expr {$margin + ($span - $tail_span) / 2.0}]
    set bus_left [expr {$margin - 3.0}]
    set bus_right [expr {$margin + $span + 3.0}]
    set left_vdd [expr {$margin - 2.5}]
    set left_da [expr {$margin - 1.5}]
    set right_tail [expr {$margin + $span + 1.0}]
    set right_vss [expr {$margin + $span + 2.0}]
    set right_out [expr {$margin + $span + 3.0}]
    set width [expr {$span + 2 * $margin}]

    # rows and buses, bottom up
    set y_nb 2.0
    set tail_well [expr {$y_nb + 1.2}]
    set tail_tap [expr {$tail_well + 0.5}]
    set tail_y [expr {$tail_tap + 1.4}]
    set tail_top [expr {$tail_y + $tail_w + 0.68}]
    set y_vdd [expr {$tail_top + 1.0}]
    set y_tail_low [expr {$y_vdd + 1.0}]
    set y_inp [expr {$y_tail_low + 1.0}]
    set y_inn [expr {$y_inp + 1.0}]
    set pair_well [expr {$y_inn + 1.0}]
    set pair_tap [expr {$pair_well + 0.5}]
    set pair_y [expr {$pair_tap + 1.4}]
    set pair_top [expr {$pair_y + $pair_w + 0.68}]
    set y_tail [expr {$pair_top + 1.0}]
    set y_da [expr {$y_tail + 1.0}]
    set y_out [expr {$y_da + 1.0}]
    set y_vss [expr {$y_out + 1.0}]
    set y_out_mirror [expr {$y_vss + 1.0}]
    set y_da_mirror [expr {$y_out_mirror + 1.0}]
    set mirror_y [expr {$y_da_mirror + 1.0}]
    set y_gate [expr {$mirror_y + $mirror_w + 1.5}]
    set height [expr {$y_gate + 2.0}]

    # tail row: dummy, tail, dummy, in an n-well on VDD
    rect nwell [expr {$tail_x - 0.6}] $tail_well [expr {$tail_x + $tail_span - $gap + 1.2}] [expr {$tail_top + 0.4}]
    ntap_strip [expr {$tail_x - 0.3}] $tail_tap [expr {$tail_x + $tail_span - $gap + 0.9}]
    rect m1 $left_vdd $tail_tap [expr {$tail_x - 0.3}] [expr {$tail_tap + 0.8}]
    via1_pad $left_vdd [expr {$tail_tap + 0.4}]
    rect m2 [expr {$left_vdd - 0.15}] [expr {$tail_tap + 0.4}] [expr {$left_vdd + 0.15}] $y_vdd
    via2_pad $left_vdd $y_vdd
    foreach index {0 1 2} role {dummy tail dummy} {
        set x [expr {$tail_x + $index * $tail_pitch}]
        device sg13_lv_pmos xtail$index $x $tail_y w $tail_w l $tail_l nf 1 topc 0
        set source [expr {$x + 0.46}]
        set drain [expr {$x + $tail_l + 0.84}]
        set gate [expr {$x + 0.65 + $tail_l / 2.0}]
        set stub [expr {$tail_y + 0.4}]
        rect m2 [expr {$source - 0.1}] $stub [expr {$source + 0.1}] $y_vdd
        via2_pad $source $y_vdd
        set drain_bus [expr {$role eq "tail" ? $y_tail_low : $y_vdd}]
        rect m2 [expr {$drain - 0.1}] $stub [expr {$drain + 0.1}] $drain_bus
        via2_pad $drain $drain_bus
        if {$role eq "tail"} {
            rect m2 [expr {$gate - 0.15}] $y_nb [expr {$gate + 0.15}] [expr {$tail_y + 0.15}]
            via2_pad $gate $y_nb
        } else {
            rect m2 [expr {$x + 0.36}] [expr {$tail_y + 0.005}] [expr {$x + 1.06}] [expr {$tail_y + 0.5}]
        }
    }

    # pair row: dummy, A, B, B, A, dummy, in an n-well on the common source
    rect nwell [expr {$pair_x - 0.6}] $pair_well [expr {$pair_x + $pair_span - $gap + 1.2}] [expr {$pair_top + 0.4}]
    ntap_strip [expr {$pair_x - 0.3}] $pair_tap [expr {$pair_x + $pair_span - $gap + 0.9}]
    rect m1 [expr {$pair_x + $pair_span - $gap + 0.9}] $pair_tap $right_tail [expr {$pair_tap + 0.8}]
    via1_pad $right_tail [expr {$pair_tap + 0.4}]
    rect m2 [expr {$right_tail - 0.15}] $y_tail_low [expr {$right_tail + 0.15}] $y_tail
    via2_pad $right_tail $y_tail_low
    via2_pad $right_tail $y_tail
    foreach index {0 1 2 3 4 5} role {dummy a b b a dummy} {
        set x [expr {$pair_x + $index * $pair_pitch}]
        device sg13_lv_pmos xpair$index $x $pair_y w $pair_w l $pair_l nf 1 topc 0
        set source [expr {$x + 0.46}]
        set drain [expr {$x + $pair_l + 0.84}]
        set gate [expr {$x + 0.65 + $pair_l / 2.0}]
        set stub [expr {$pair_y + 0.4}]
        rect m2 [expr {$source - 0.1}] $stub [expr {$source + 0.1}] $y_tail
        via2_pad $source $y_tail
        set drain_bus [dict get [dict create dummy $y_tail a $y_da b $y_out] $role]
        rect m2 [expr {$drain - 0.1}] $stub [expr {$drain + 0.1}] $drain_bus
        via2_pad $drain $drain_bus
        if {$role eq "dummy"} {
            rect m2 [expr {$x + 0.36}] [expr {$pair_y + 0.005}] [expr {$x + 1.06}] [expr {$pair_y + 0.5}]
        } else {
            set gate_bus [expr {$role eq "a" ? $y_inp : $y_inn}]
            rect m2 [expr {$gate - 0.15}] $gate_bus [expr {$gate + 0.15}] [expr {$pair_y + 0.15}]
            via2_pad $gate $gate_bus
        }
    }

    # mirror row: dummy, diode, output, dummy, on the substrate
    foreach index {0 1 2 3} role {dummy diode output dummy} {
        set x [expr {$mirror_x + $index * $mirror_pitch}]
        device sg13_lv_nmos xmirror$index $x $mirror_y w $mirror_w l $mirror_l nf 1 botc 0
        set source [expr {$x + 0.15}]
        set drain [expr {$x + $mirror_l + 0.53}]
        set gate [expr {$x + 0.34 + $mirror_l / 2.0}]
        set stub [expr {$mirror_y + $mirror_w + 0.15}]
        rect m2 [expr {$source - 0.1}] $y_vss [expr {$source + 0.1}] $stub
        via2_pad $source $y_vss
        set drain_bus [dict get [dict create dummy $y_vss diode $y_da_mirror output $y_out_mirror] $role]
        rect m2 [expr {$drain - 0.1}] $drain_bus [expr {$drain + 0.1}] $stub
        via2_pad $drain $drain_bus
        set pad_top [expr {$mirror_y + $mirror_w + 0.545}]
        if {$role eq "dummy"} {
            rect m2 [expr {$x + 0.05}] [expr {$pad_top - 0.5}] [expr {$x + 0.75}] $pad_top
        } else {
            rect m2 [expr {$gate - 0.15}] [expr {$pad_top - 0.15}] [expr {$gate + 0.15}] $y_gate
            via2_pad $gate $y_gate
        }
    }

    # links at the sides
    rect m2 [expr {$left_da - 0.15}] $y_da [expr {$left_da + 0.15}] $y_gate
    foreach y [list $y_da $y_da_mirror $y_gate] {
        via2_pad $left_da $y
    }
    rect m2 [expr {$right_out - 0.15}] $y_out [expr {$right_out + 0.15}] $y_out_mirror
    via2_pad $right_out $y_out
    via2_pad $right_out $y_out_mirror
    rect m2 [expr {$right_vss - 0.15}] $y_vss [expr {$right_vss + 0.15}] [expr {$height - 0.4}]
    via2_pad $right_vss $y_vss
    via1_pad $right_vss [expr {$height - 0.4}]

    # buses
    foreach y [list $y_nb $y_vdd $y_inp $y_inn $y_da $y_vss $y_out_mirror $y_da_mirror $y_gate] {
        bus $y $bus_left $bus_right
    }
    bus $y_tail_low $bus_left [expr {$right_tail + 0.25}]
    bus $y_tail $bus_left [expr {$right_tail + 0.25}]
    bus $y_out $bus_left [expr {$right_out + 0.25}]
    foreach {name y} [list NB $y_nb VDD $y_vdd INP $y_inp INN $y_inn OUT $y_out] {
        pin $name m3 $bus_left [expr {$y - 0.25}] [expr {$bus_left + 1.0}] [expr {$y + 0.25}]
    }

    # substrate tie ring on VSS
    ptap_ring 0 0 [expr {$width + 1.0}] $height
    box 0um 1um 0.8um 1.5um
    label VSS c m1
    port make

    write_cell $cell
}

# cells, leaves first
moivo_cap
moivo_res
source layout/moivo_qbias.tcl
moivo_qbias
source layout/moivo_int.tcl
moivo_int

quit -noprompt
