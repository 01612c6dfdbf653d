# moivo_qbias: Q OTA, loss canceller on X with its tail, Q bias diode and the integrator tail references

namespace eval qbias {
    variable m2_shapes {}
    variable taps {}
    variable columns {}
}

# Every Metal2 piece drawn here is kept with its net, so that two nets drawn too close stop the
# script rather than turn up later in LVS.
proc qbias::m2 {net x0 y0 x1 y1} {
    variable m2_shapes
    grid_rect m2 $x0 $y0 $x1 $y1
    lappend m2_shapes [list $net $x0 $y0 $x1 $y1]
}

proc qbias::check_m2 {} {
    variable m2_shapes
    set count [llength $m2_shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $m2_shapes $i] net ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $m2_shapes $j] other bx0 by0 bx1 by1
            if {$net eq $other} continue
            if {$bx0 < $ax1 + 0.21 && $ax0 < $bx1 + 0.21 && $by0 < $ay1 + 0.21 && $ay0 < $by1 + 0.21} {
                error "moivo_qbias: Metal2 of $net and $other too close near ($ax0, $ay0)"
            }
        }
    }
}

# Metal2 riser from y to the track at track_y, with the via onto the track
proc qbias::riser {net x y track_y {half 0.1}} {
    variable taps
    m2 $net [expr {$x - $half}] [expr {min($y, $track_y)}] [expr {$x + $half}] [expr {max($y, $track_y)}]
    m2 $net [expr {$x - 0.25}] [expr {$track_y - 0.25}] [expr {$x + 0.25}] [expr {$track_y + 0.25}]
    grid_rect via2 [expr {$x - 0.25}] [expr {$track_y - 0.25}] [expr {$x + 0.25}] [expr {$track_y + 0.25}]
    lappend taps [list $net $track_y $x]
}

# a via from Metal2 to Metal3 that no track ends on
proc qbias::via2_at {net x y} {
    m2 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    grid_rect via2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Metal3 tracks run between the outermost taps of each net at each height.
proc qbias::draw_tracks {} {
    variable taps
    set spans [dict create]
    foreach tap $taps {
        lassign $tap net y x
        set key [list $net $y]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
    set keys [dict keys $spans]
    foreach key $keys {
        lassign $key net y
        lassign [dict get $spans $key] low high
        foreach other $keys {
            lassign $other other_net other_y
            if {$other_net eq $net || $other_y != $y} continue
            lassign [dict get $spans $other] other_low other_high
            if {$other_low < $high + 1.0 && $low < $other_high + 1.0} {
                error "moivo_qbias: tracks of $net and $other_net overlap at y = $y"
            }
        }
        grid_rect m3 [expr {$low - 0.25}] [expr {$y - 0.25}] [expr {$high + 0.25}] [expr {$y + 0.25}]
    }
}

# side columns
proc qbias::column {net x has_pin} {
    variable columns
    dict set columns $net [list $x $has_pin]
}

proc qbias::join_column {net track_y} {
    variable columns
    set x [lindex [dict get $columns $net] 0]
    riser $net $x $track_y $track_y 0.15
}

proc qbias::draw_columns {top} {
    variable columns
    variable taps
    set pins [dict create]
    dict for {net column} $columns {
        lassign $column x has_pin
        set heights {}
        foreach tap $taps {
            lassign $tap tap_net y tap_x
            if {$tap_net eq $net && $tap_x == $x} {
                lappend heights $y
            }
        }
        set low [tcl::mathfunc::min {*}$heights]
        if {$has_pin} {
            dict set pins $net [pin_at $net $x $low $top]
        } else {
            m2 $net [expr {$x - 0.15}] $low [expr {$x + 0.15}] [tcl::mathfunc::max {*}$heights]
        }
    }
    return $pins
}

# Metal2 from y up to a labelled Metal3 pin at the top edge
proc qbias::pin_at {net x y top} {
    set middle [expr {$top - 0.5}]
    m2 $net [expr {$x - 0.15}] $y [expr {$x + 0.15}] $middle
    m2 $net [expr {$x - 0.25}] [expr {$middle - 0.25}] [expr {$x + 0.25}] [expr {$middle + 0.25}]
    grid_rect via2 [expr {$x - 0.25}] [expr {$middle - 0.25}] [expr {$x + 0.25}] [expr {$middle + 0.25}]
    set shape [list [on_grid [expr {$x - 0.3}]] [on_grid [expr {$top - 1.0}]] [on_grid [expr {$x + 0.3}]] [on_grid $top]]
    pin $net m3 {*}$shape
    return [list m3 {*}$shape]
}

proc qbias::ptap_strip {x0 y0 x1} {
    grid_rect psd $x0 $y0 $x1 [expr {$y0 + 0.8}]
    grid_rect psc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y0 + 0.6}]
    grid_rect m1 $x0 $y0 $x1 [expr {$y0 + 0.8}]
}

# One device from the kit's generator, with the places of its terminals. Pads are the source and
# drain contacts left to right (centre x), gates the gate centres. The generator narrows the
# diffusion to a dogbone under 0.3 um, which moves the gate out by 0.03 um.
# At 0.15 um the generator's gate contact ends 0.16 um from the corner of the drain contact, under
# the 0.18 um of M1.b, so those devices get a gate contact over 80 % of the gate.
# Narrow devices have contacts of less than the Metal1 and Metal2 minimum areas, so every pad is
# lengthened away from the gate.
proc qbias::fet {type name x y w l nf gate_side} {
    set x [on_grid $x]
    set y [on_grid $y]
    set options [list w $w l $l nf $nf]
    if {$gate_side eq "bottom"} {
        lappend options topc 0
    } else {
        lappend options botc 0
    }
    set inset 0.0
    if {$w < 0.2} {
        lappend options polycov 80 viagate 80
        set inset [expr {($l - 0.22) * 0.1}]
    }
    device $type $name $x $y {*}$options

    set edge [expr {$w < 0.3 ? 0.37 : 0.34}]
    set shift [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    set step [expr {$l + 2 * $edge - 0.3}]
    set pads {}
    for {set k 0} {$k <= $nf} {incr k} {
        set centre [expr {$x + $shift + $k * $step + 0.15}]
        lappend pads $centre
        if {$gate_side eq "bottom"} {
            grid_rect m1 [expr {$centre - 0.15}] [expr {$y + 0.45}] [expr {$centre + 0.15}] [expr {$y + 0.95}]
            grid_rect m2 [expr {$centre - 0.1}] [expr {$y + 0.45}] [expr {$centre + 0.1}] [expr {$y + 1.25}]
        } else {
            grid_rect m1 [expr {$centre - 0.15}] [expr {$y - 0.1}] [expr {$centre + 0.15}] [expr {$y + 0.4}]
            grid_rect m2 [expr {$centre - 0.1}] [expr {$y - 0.4}] [expr {$centre + 0.1}] [expr {$y + 0.4}]
        }
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + $shift + $edge + $k * $step + $l / 2.0}]
    }
    if {$gate_side eq "bottom"} {
        set strip [expr {$y + 0.15}]
        set pad_in [expr {$y + 0.45}]
    } else {
        set strip [expr {$y + 0.9}]
        set pad_in [expr {$y + 0.4}]
    }
    return [dict create x $x y $y pads $pads gates $gates strip $strip pad_in $pad_in \
        width [expr {$nf * $step + 0.3 + 2 * $shift}] \
        strip_x0 [expr {$x + $shift + $edge + 0.11 + $inset}] side $gate_side]
}

proc qbias::pad {device index} {
    return [lindex [dict get $device pads] $index]
}

proc qbias::gate {device index} {
    return [lindex [dict get $device gates] $index]
}

# source or drain on Metal1 straight to a tie strip
proc qbias::supply {device index y} {
    set x [pad $device $index]
    set y0 [dict get $device pad_in]
    grid_rect m1 [expr {$x - 0.15}] [expr {min($y0, $y)}] [expr {$x + 0.15}] [expr {max($y0, $y)}]
}

proc qbias::pad_to {net device index track_y} {
    riser $net [pad $device $index] [dict get $device pad_in] $track_y
}

proc qbias::gate_to {net device index track_y} {
    riser $net [gate $device $index] [dict get $device strip] $track_y 0.15
}

# the left pad tied to the gate beside it, for diodes and dummies
proc qbias::tie_gate {net device} {
    set x [pad $device 0]
    set y [dict get $device y]
    set reach [expr {[dict get $device strip_x0] + 0.3}]
    if {[dict get $device side] eq "bottom"} {
        m2 $net [expr {$x - 0.1}] [expr {$y + 0.005}] $reach [expr {$y + 0.45}]
    } else {
        m2 $net [expr {$x - 0.1}] [expr {$y + 0.6}] $reach [expr {$y + 1.045}]
    }
}

# Metal1 from the right pad of one device to the left pad of the next, for series stacks
proc qbias::chain {left right} {
    set y [dict get $left y]
    set x0 [expr {[pad $left end] - 0.15}]
    set x1 [expr {[pad $right 0] + 0.15}]
    grid_rect m1 $x0 [expr {$y + 0.39}] $x1 [expr {$y + 0.56}]
}

proc qbias::dummy {net device strip_y} {
    tie_gate $net $device
    supply $device 0 $strip_y
    supply $device end $strip_y
}

# Q pair
# Six rows of 8-finger devices, bottom up: dummy, A, B, B, A, dummy (A is xm1, B is xm2), so both
# halves share one centroid. Rows face each other in pairs. Facing gate bars carry VREF and BP,
# facing pads hold the tail on a Metal1 line and the drains on a Metal2 line, and the two B rows
# share one Metal3 X line. Sources are the outer and even pads. Offsets below are those of the kit's
# generator for w = 0.5, l = 8 with conn_gates 1: row height 1.05, pad pitch 8.38, pads of Metal1
# over 0.25 to 0.61 (gate on top) or 0.44 to 0.80 (gate below), gate bars of Metal1 centred at
# 0.9 or 0.15. Gate vias are left out (viagate 0), because the generator's Metal2 gate bar runs
# 0.105 um from every pad, under M2.b.
proc qbias::pair_row {name x y gate_side} {
    if {$gate_side eq "top"} {
        device sg13_lv_nmos $name $x $y w 0.5 l 8 nf 8 topc 1 botc 0 conn_gates 1 viagate 0
        return [dict create pad_low [expr {$y + 0.21}] pad_high [expr {$y + 0.65}] \
            m1_low [expr {$y + 0.25}] m1_high [expr {$y + 0.61}] bar [expr {$y + 0.9}]]
    }
    device sg13_lv_nmos $name $x $y w 0.5 l 8 nf 8 topc 0 botc 1 conn_gates 1 viagate 0
    return [dict create pad_low [expr {$y + 0.40}] pad_high [expr {$y + 0.84}] \
        m1_low [expr {$y + 0.44}] m1_high [expr {$y + 0.80}] bar [expr {$y + 0.15}]]
}

proc qbias::pair_pad {x k} {
    return [expr {$x + $k * 8.38 + 0.15}]
}

# Q pair from its lower left corner at (x, y), on the dummy rows' tie strip at strip_top and the
# tie ring at ring_y. Returns the places where its nets leave the block.
proc qbias::pair {x y strip_top ring_y} {
    set right [expr {$x + 67.34}]
    set tail_x [expr {$x - 1.5}]
    set y_a1 [expr {$y + 1.85}]
    set y_b2 [expr {$y_a1 + 1.3}]
    set y_b3 [expr {$y_b2 + 4.05}]
    set y_a4 [expr {$y_b3 + 1.3}]
    set y_d5 [expr {$y_a4 + 1.85}]

    set d0 [pair_row xqpair0 $x $y bottom]
    set a1 [pair_row xqpair1 $x $y_a1 top]
    set b2 [pair_row xqpair2 $x $y_b2 bottom]
    set b3 [pair_row xqpair3 $x $y_b3 top]
    set a4 [pair_row xqpair4 $x $y_a4 bottom]
    set d5 [pair_row xqpair5 $x $y_d5 top]

    # Lines between facing pads. The B rows get no tail line of their own, because a Metal1 line
    # along them coupled 2.5 fF to BP: their sources meet between the rows and drop on Metal2 past
    # the gate bars to the sources of the row below. X keeps 0.8 um from the B poly ends.
    set mirror_low [expr {$y_a1 - 0.6}]
    set tail_low [expr {$y_a1 - 0.1}]
    set x_line [expr {$y_b2 + 2.0}]
    set tail_middle [expr {$y_b2 + 2.95}]
    set tail_high [expr {$y_a4 + 1.15}]
    set mirror_high [expr {$y_a4 + 1.65}]

    # Metal2 of the source and dummy pads lengthened by 0.3 um to the minimum area, sources away
    # from their gates and dummies towards theirs
    for {set k 0} {$k <= 8} {incr k} {
        set pad [pair_pad $x $k]
        foreach row [list $d0 $a1 $b2 $b3 $a4 $d5] away {-1 -1 1 -1 1 1} {
            if {$k % 2 == 1 && $row ne $d0 && $row ne $d5} continue
            set low [expr {[dict get $row pad_low] + min($away, 0) * 0.3}]
            set high [expr {[dict get $row pad_high] + max($away, 0) * 0.3}]
            grid_rect m2 [expr {$pad - 0.1}] $low [expr {$pad + 0.1}] $high
        }
    }

    # dummies' pads and gate bars onto the ties
    for {set k 0} {$k <= 8} {incr k} {
        set pad [pair_pad $x $k]
        grid_rect m1 [expr {$pad - 0.15}] $strip_top [expr {$pad + 0.15}] [dict get $d0 m1_high]
        grid_rect m1 [expr {$pad - 0.15}] [dict get $d5 m1_low] [expr {$pad + 0.15}] $ring_y
    }

    # sources on Metal1 to the tail lines, drains on Metal2 to the drain lines, B sources on Metal2
    # down to the A sources
    foreach row [list $a1 $b2 $b3 $a4] tail [list $tail_low $tail_middle $tail_middle $tail_high] \
            drain [list $mirror_low $x_line $x_line $mirror_high] {
        for {set k 0} {$k <= 8} {incr k} {
            set pad [pair_pad $x $k]
            if {$k % 2 == 0} {
                grid_rect m1 [expr {$pad - 0.15}] [expr {min($tail, [dict get $row m1_low])}] \
                    [expr {$pad + 0.15}] [expr {max($tail, [dict get $row m1_high])}]
                if {$row eq $b2} {
                    grid_rect m2 [expr {$pad - 0.1}] [dict get $a1 pad_high] [expr {$pad + 0.1}] [dict get $b2 pad_low]
                }
            } else {
                grid_rect m2 [expr {$pad - 0.1}] [expr {min($drain, [dict get $row pad_low])}] \
                    [expr {$pad + 0.1}] [expr {max($drain, [dict get $row pad_high])}]
            }
        }
    }
    set last_drain [pair_pad $x 7]
    set last_source [pair_pad $x 8]
    foreach tail [list $tail_low $tail_high] {
        grid_rect m1 [expr {$tail_x - 0.15}] [expr {$tail - 0.15}] [expr {$last_source + 0.15}] [expr {$tail + 0.15}]
    }

    # tail on a Metal1 column at the left, down on Metal2 from under the lowest row
    set tail_via [expr {$y + 0.5}]
    grid_rect m1 [expr {$tail_x - 0.15}] $tail_via [expr {$tail_x + 0.15}] [expr {$tail_high + 0.15}]
    via1_pad $tail_x $tail_via
    m2 qtail [expr {$tail_x - 0.25}] [expr {$tail_via - 0.25}] [expr {$tail_x + 0.25}] [expr {$tail_via + 0.25}]

    # mirror lines to a Metal1 column at the left, then up to Metal3 for the mirror
    set mirror_x [expr {$x - 2.6}]
    foreach line [list $mirror_low $mirror_high] {
        m2 qmirror [expr {$mirror_x - 0.25}] [expr {$line - 0.15}] [expr {$last_drain + 0.1}] [expr {$line + 0.15}]
        m2 qmirror [expr {$mirror_x - 0.25}] [expr {$line - 0.25}] [expr {$mirror_x + 0.25}] [expr {$line + 0.25}]
        via1_pad $mirror_x $line
    }
    grid_rect m1 [expr {$mirror_x - 0.15}] $mirror_low [expr {$mirror_x + 0.15}] $mirror_high
    set mirror_track [expr {$y_b2 + 3.35}]
    via1_pad $mirror_x $mirror_track
    m2 qmirror [expr {$mirror_x - 0.25}] [expr {$mirror_track - 0.25}] [expr {$mirror_x + 0.25}] [expr {$mirror_track + 0.25}]

    # X drains onto the Metal3 X line, drawn with the rest of X
    for {set k 1} {$k <= 7} {incr k 2} {
        via2_at X [pair_pad $x $k] $x_line
    }

    # BP bars out to the left onto a Metal1 column, VREF bars out to the right onto a Metal2 column
    set bp_x [expr {$x - 3.7}]
    set vref_x [expr {$right + 1.5}]
    foreach row [list $b2 $b3] {
        set bar [dict get $row bar]
        set end [expr {$x - 0.6}]
        grid_rect m1 $end [expr {$bar - 0.1}] [expr {$x + 0.2}] [expr {$bar + 0.1}]
        via1_pad $end $bar
        m2 BP [expr {$bp_x - 0.25}] [expr {$bar - 0.25}] [expr {$end + 0.25}] [expr {$bar + 0.25}]
        via1_pad $bp_x $bar
    }
    grid_rect m1 [expr {$bp_x - 0.15}] [dict get $b2 bar] [expr {$bp_x + 0.15}] [dict get $b3 bar]
    foreach row [list $a1 $a4] {
        set bar [dict get $row bar]
        set end [expr {$right + 0.6}]
        grid_rect m1 [expr {$right - 0.2}] [expr {$bar - 0.1}] $end [expr {$bar + 0.1}]
        via1_pad $end $bar
        m2 VREF [expr {$end - 0.25}] [expr {$bar - 0.25}] [expr {$vref_x + 0.25}] [expr {$bar + 0.25}]
    }
    set vref_low [dict get $a1 bar]
    set vref_high [dict get $a4 bar]
    m2 VREF [expr {$vref_x - 0.15}] $vref_low [expr {$vref_x + 0.15}] $vref_high

    return [dict create tail_x $tail_x tail_y $tail_via mirror_x $mirror_x mirror_y $mirror_track \
        x_line $x_line bp_x $bp_x bp_y [dict get $b2 bar] vref_x $vref_x vref_y $vref_low]
}

# One PMOS mirror in a small n-well of its own. With one finger a side it cannot be common-centroid,
# so it goes dummy, diode, output, dummy, with X on the output's right pad. Returns the well's extent.
proc qbias::mirror {prefix x pmos_y l net gate_track x_track} {
    set gap 1.2
    set ntap_middle [expr {$pmos_y + 4.7}]
    set well_x0 [expr {$x - 1.0}]
    foreach index {0 1 2 3} role {dummy diode output dummy} {
        set device [fet sg13_lv_pmos $prefix$index $x $pmos_y 1 $l 1 bottom]
        switch $role {
            dummy {
                dummy VDD $device $ntap_middle
            }
            diode {
                tie_gate $net $device
                gate_to $net $device 0 $gate_track
                supply $device 1 $ntap_middle
            }
            output {
                gate_to $net $device 0 $gate_track
                pad_to X $device 1 $x_track
                supply $device 0 $ntap_middle
            }
        }
        set x [expr {$x + [dict get $device width] + $gap}]
    }
    set well_x1 [expr {$x - $gap + 1.0}]
    grid_rect nwell $well_x0 [expr {$pmos_y - 0.3}] $well_x1 [expr {$pmos_y + 5.6}]
    ntap_strip [on_grid [expr {$well_x0 + 0.5}]] [expr {$pmos_y + 4.3}] [on_grid [expr {$well_x1 - 0.5}]]
    return [dict create x0 $well_x0 x1 $well_x1]
}

# moivo_qbias
# Rows, bottom up: the references, the tail fingers with the canceller pair, and above them the
# PMOS diodes of the integrator references at the left and the Q OTA block at the right. The block
# holds the Q mirror, the Q pair and the canceller mirror, each mirror in an n-well of its own,
# and sits next to the X pin, which keeps X and the Q mirror node short.
# Devices in the single-finger rows have their gate contacts on one side and their sources and
# drains on the other, both reaching horizontal Metal3 tracks over short Metal2 risers. Tracks of
# a port run to a Metal2 column at the side of the cell, which ends in the pin at the top edge.
# Sources on VSS and VDD go straight down or up on Metal1 to a tie strip.
proc moivo_qbias {} {
    load moivo_qbias -force
    set qbias::m2_shapes {}
    set qbias::taps {}
    set qbias::columns {}
    set gap 1.2
    set group_gap 3.0
    set core_x 7.5
    set core_end 342.22

    # heights, bottom up
    set ring_y 0.0
    set iint_track 2.0
    set reference_y 3.0
    set pb_low_track 6.5
    set strip_low 7.5
    set iq_track 9.5
    set vref_low_track 10.5
    set tail_y 11.5
    set ntail_track 13.3
    set qtail_track 14.05
    set nmirror_low_track 14.8
    set x_middle_track 17.8
    set strip_middle 18.2
    set pair_y 19.5
    set bp_track 22.0
    set nmirror_high_track 25.8
    set pb_high_track 26.0
    set pmos_y 27.0
    set x_left_track 29.9
    set x_high_track 30.3
    set ntap_y 31.3
    set ntap_middle [expr {$ntap_y + 0.4}]
    set ring_top 34.0
    set top 36.0

    # Tail row: dummy, four Q tail fingers around the Q diode, the seven series fingers of the
    # canceller tail, dummy. Every finger is 0.25/20, so the tails copy the diode 4:1 and 1:7.
    set tail_pitch [expr {20.74 + $gap}]
    set roles {dummy tail tail diode tail tail series series series series series series series dummy}
    set previous {}
    set previous_role {}
    set index 0
    foreach role $roles next [lrange $roles 1 end] {
        set x [expr {$core_x + $index * $tail_pitch}]
        set device [qbias::fet sg13_lv_nmos xqtail$index $x $tail_y 0.25 20 1 bottom]
        switch $role {
            dummy {
                qbias::dummy VSS $device $strip_middle
            }
            tail {
                qbias::gate_to IQ $device 0 $iq_track
                qbias::pad_to qtail $device 0 $qtail_track
                qbias::supply $device 1 $strip_middle
            }
            diode {
                qbias::tie_gate IQ $device
                qbias::gate_to IQ $device 0 $iq_track
                qbias::supply $device 1 $strip_middle
            }
            series {
                qbias::gate_to IQ $device 0 $iq_track
                if {$previous_role eq "series"} {
                    qbias::chain $previous $device
                } else {
                    qbias::pad_to ntail_x $device 0 $ntail_track
                }
                if {$next ne "series"} {
                    qbias::supply $device 1 $strip_middle
                }
            }
        }
        set previous $device
        set previous_role $role
        incr index
    }

    # Canceller pair: dummy, xm1, xm2, dummy, at the right end of the tail row
    set canceller_pitch [expr {4.74 + $gap}]
    set canceller_x [expr {$core_end - 4 * $canceller_pitch + $gap - 2.0}]
    foreach index {0 1 2 3} role {dummy m1 m2 dummy} {
        set x [expr {$canceller_x + $index * $canceller_pitch}]
        set device [qbias::fet sg13_lv_nmos xnegg$index $x $tail_y 0.15 4 1 bottom]
        switch $role {
            dummy {
                qbias::dummy VSS $device $strip_middle
            }
            m1 {
                qbias::gate_to X $device 0 $iq_track
                qbias::pad_to nmirror $device 0 $nmirror_low_track
                qbias::pad_to ntail_x $device 1 $ntail_track
            }
            m2 {
                qbias::gate_to VREF $device 0 $vref_low_track
                qbias::pad_to X $device 0 $x_middle_track
                qbias::pad_to ntail_x $device 1 $ntail_track
            }
        }
    }

    # Reference row: the diode stack and the copy stack of range A, then of range B. Each stack is
    # one two-finger device, whose shared middle diffusion is the node between its series devices.
    set x $core_x
    foreach {range w} {a 0.3 b 2} {
        set input IINT[string toupper $range]
        foreach role {diode copy} {
            set device [qbias::fet sg13_lv_nmos x${role}_$range $x $reference_y $w 40 2 bottom]
            qbias::gate_to $input $device 0 $iint_track
            qbias::gate_to $input $device 1 $iint_track
            if {$role eq "diode"} {
                qbias::tie_gate $input $device
            } else {
                qbias::pad_to pb_$range $device 0 $pb_low_track
            }
            qbias::supply $device 2 $strip_low
            set x [expr {$x + [dict get $device width] + $gap}]
        }
        set x [expr {$x + $group_gap - $gap}]
    }

    # Q OTA block: canceller mirror at the right end, under the supply pins, the pair to its left
    # and the Q mirror left of the pair.
    set canceller_well_x0 [expr {$core_end - 26.8}]
    set pair_x [expr {$canceller_well_x0 - 3.0 - 67.34}]
    set pair [qbias::pair $pair_x $pair_y [expr {$strip_middle + 0.8}] [expr {$ring_top + 0.4}]]
    set canceller_mirror [qbias::mirror xnmirror [expr {$canceller_well_x0 + 1.0}] $pmos_y 4 \
        nmirror $nmirror_high_track $x_high_track]
    set qmirror_track [dict get $pair mirror_y]
    set q_well_x1 [expr {$pair_x - 5.0}]
    set q_mirror [qbias::mirror xqmirror [expr {$q_well_x1 - 29.8}] $pmos_y 5 \
        qmirror $qmirror_track $x_left_track]

    # pair outputs: tail down to its track, mirror onto the Q mirror's track, VREF over to its
    # column, BP down to its track
    qbias::riser qtail [dict get $pair tail_x] [dict get $pair tail_y] $qtail_track
    qbias::riser qmirror [dict get $pair mirror_x] $qmirror_track $qmirror_track
    qbias::riser VREF [dict get $pair vref_x] [dict get $pair vref_y] [dict get $pair vref_y]
    qbias::riser BP [dict get $pair bp_x] [dict get $pair bp_y] $bp_track

    # X from the Q mirror's output down to the pair's X line and on to the X column. The line is
    # drawn at the minimum width of Metal3 rather than as a track, to keep its capacitance down.
    set x_drop [expr {$pair_x - 4.6}]
    set x_line [dict get $pair x_line]
    qbias::riser X $x_drop $x_line $x_left_track
    qbias::via2_at X $x_drop $x_line
    qbias::via2_at X [expr {$core_end + 1.5}] $x_line
    grid_rect m3 $x_drop [expr {$x_line - 0.1}] [expr {$core_end + 1.5}] [expr {$x_line + 0.1}]

    # PMOS diodes of the references in one n-well, left of the Q mirror. pb_b goes down through a
    # gap in the tail row to its lower track.
    set diode_well_x1 [expr {[dict get $q_mirror x0] - 3.0}]
    set diode_well_x0 [expr {$diode_well_x1 - (21.3 + $group_gap + 4 * 21.3 + 3 * $gap + 2.0)}]
    set x [expr {$diode_well_x0 + 1.0}]
    set device [qbias::fet sg13_lv_pmos xdpa $x $pmos_y 1 20 1 bottom]
    qbias::tie_gate pb_a $device
    qbias::gate_to pb_a $device 0 $pb_high_track
    qbias::supply $device 1 $ntap_middle
    set x [expr {$x + [dict get $device width] + $group_gap}]
    for {set finger 0} {$finger < 4} {incr finger} {
        set device [qbias::fet sg13_lv_pmos xdpb$finger $x $pmos_y 2 20 1 bottom]
        qbias::tie_gate pb_b $device
        qbias::gate_to pb_b $device 0 $pb_high_track
        qbias::supply $device 1 $ntap_middle
        set x [expr {$x + [dict get $device width] + $gap}]
    }
    if {$x - $gap + 1.0 > $diode_well_x1 + 0.01} {
        error "moivo_qbias: PMOS diodes end at [expr {$x - $gap + 1.0}], past their well at $diode_well_x1"
    }
    grid_rect nwell $diode_well_x0 [expr {$pmos_y - 0.3}] $diode_well_x1 [expr {$pmos_y + 5.6}]
    ntap_strip [on_grid [expr {$diode_well_x0 + 0.5}]] $ntap_y [on_grid [expr {$diode_well_x1 - 0.5}]]
    set gap_index [expr {int(($diode_well_x1 - $core_x) / $tail_pitch)}]
    set pb_b_x [expr {$core_x + $gap_index * $tail_pitch - $gap / 2.0}]
    qbias::riser pb_b $pb_b_x $pb_low_track $pb_high_track
    qbias::riser pb_b $pb_b_x $pb_low_track $pb_low_track

    # wells joined on Metal1 to the Q mirror, and over the pair on Metal2 to the canceller mirror
    grid_rect m1 [expr {$diode_well_x1 - 0.5}] $ntap_y [expr {[dict get $q_mirror x0] + 0.5}] [expr {$ntap_y + 0.8}]
    set vdd_left [expr {[dict get $q_mirror x1] - 1.0}]
    set vdd_right [expr {[dict get $canceller_mirror x0] + 1.0}]
    via1_pad $vdd_left $ntap_middle
    via1_pad $vdd_right $ntap_middle
    qbias::m2 VDD [expr {$vdd_left - 0.25}] [expr {$ntap_middle - 0.25}] [expr {$vdd_right + 0.25}] [expr {$ntap_middle + 0.25}]

    # columns
    set right [expr {$core_end + 1.5}]
    foreach net {IINTA pb_a IQ BP} x {2.0 3.0 4.0 5.0} {
        qbias::column $net $x 1
    }
    foreach net {X VREF nmirror pb_b IINTB} index {0 1 2 3 4} {
        qbias::column $net [expr {$right + $index}] [expr {$net ne "nmirror"}]
    }
    foreach {net track_y} [list IINTA $iint_track IINTB $iint_track \
            pb_a $pb_low_track pb_b $pb_low_track pb_a $pb_high_track \
            IQ $iq_track X $iq_track X $x_middle_track X $x_high_track \
            VREF $vref_low_track VREF [dict get $pair vref_y] BP $bp_track \
            nmirror $nmirror_low_track nmirror $nmirror_high_track] {
        qbias::join_column $net $track_y
    }

    qbias::draw_tracks
    set ports [qbias::draw_columns $top]

    # substrate ties on VSS, and the supply pins
    set width [expr {$right + 5.5}]
    ptap_ring 0 $ring_y $width [expr {$ring_top + 0.8}]
    qbias::ptap_strip 0 $strip_low $width
    qbias::ptap_strip 0 $strip_middle $width
    set vdd_x [expr {$core_end - 2.0}]
    via1_pad $vdd_x $ntap_middle
    qbias::m2 VDD [expr {$vdd_x - 0.25}] [expr {$ntap_middle - 0.25}] [expr {$vdd_x + 0.25}] [expr {$ntap_middle + 0.25}]
    dict set ports VDD [qbias::pin_at VDD $vdd_x $ntap_middle $top]
    set vss_x [expr {$vdd_x - 2.0}]
    set ring_middle [expr {$ring_top + 0.4}]
    via1_pad $vss_x $ring_middle
    qbias::m2 VSS [expr {$vss_x - 0.25}] [expr {$ring_middle - 0.25}] [expr {$vss_x + 0.25}] [expr {$ring_middle + 0.25}]
    dict set ports VSS [qbias::pin_at VSS $vss_x $ring_middle $top]

    qbias::check_m2
    write_cell moivo_qbias
    return $ports
}
