# moivo_qbias: Q OTA, loss canceller on X with its tail, Q bias diode and the integrator tail references

namespace eval qbias {
    variable m2_shapes {}
    variable taps {}
    variable columns {}
}

proc qbias::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc qbias::paint_rect {layer x0 y0 x1 y1} {
    rect $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]
}

# Every Metal2 piece drawn here is kept with its net, so that two nets drawn too close stop the
# script rather than turn up later in LVS.
proc qbias::m2 {net x0 y0 x1 y1} {
    variable m2_shapes
    paint_rect m2 $x0 $y0 $x1 $y1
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
    paint_rect via2 [expr {$x - 0.25}] [expr {$track_y - 0.25}] [expr {$x + 0.25}] [expr {$track_y + 0.25}]
    lappend taps [list $net $track_y $x]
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
        paint_rect m3 [expr {$low - 0.25}] [expr {$y - 0.25}] [expr {$high + 0.25}] [expr {$y + 0.25}]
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
    paint_rect via2 [expr {$x - 0.25}] [expr {$middle - 0.25}] [expr {$x + 0.25}] [expr {$middle + 0.25}]
    set shape [list [snap [expr {$x - 0.3}]] [snap [expr {$top - 1.0}]] [snap [expr {$x + 0.3}]] [snap $top]]
    pin $net m3 {*}$shape
    return [list m3 {*}$shape]
}

proc qbias::ptap_strip {x0 y0 x1} {
    paint_rect psd $x0 $y0 $x1 [expr {$y0 + 0.8}]
    paint_rect psc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y0 + 0.6}]
    paint_rect m1 $x0 $y0 $x1 [expr {$y0 + 0.8}]
}

# One device from the kit's generator, with the places of its terminals. Pads are the source and
# drain contacts left to right (centre x), gates the gate centres. The generator narrows the
# diffusion to a dogbone under 0.3 um, which moves the gate out by 0.03 um.
# At 0.15 um the generator's gate contact ends 0.16 um from the corner of the drain contact, under
# the 0.18 um of M1.b, so those devices get a gate contact over 80 % of the gate.
# Narrow devices have contacts of less than the Metal1 and Metal2 minimum areas, so every pad is
# lengthened away from the gate.
proc qbias::fet {type name x y w l nf gate_side} {
    set x [snap $x]
    set y [snap $y]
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
            paint_rect m1 [expr {$centre - 0.15}] [expr {$y + 0.45}] [expr {$centre + 0.15}] [expr {$y + 0.95}]
            paint_rect m2 [expr {$centre - 0.1}] [expr {$y + 0.45}] [expr {$centre + 0.1}] [expr {$y + 1.25}]
        } else {
            paint_rect m1 [expr {$centre - 0.15}] [expr {$y - 0.1}] [expr {$centre + 0.15}] [expr {$y + 0.4}]
            paint_rect m2 [expr {$centre - 0.1}] [expr {$y - 0.4}] [expr {$centre + 0.1}] [expr {$y + 0.4}]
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
    paint_rect m1 [expr {$x - 0.15}] [expr {min($y0, $y)}] [expr {$x + 0.15}] [expr {max($y0, $y)}]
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
    paint_rect m1 $x0 [expr {$y + 0.39}] $x1 [expr {$y + 0.56}]
}

proc qbias::dummy {net device strip_y} {
    tie_gate $net $device
    supply $device 0 $strip_y
    supply $device end $strip_y
}

# moivo_qbias
# Four rows, bottom up: the references, the tail fingers with the canceller pair, the Q pair, and
# the PMOS devices in one n-well. Each row has its gate contacts on one side and its sources and
# drains on the other, both reaching horizontal Metal3 tracks over short Metal2 risers. Tracks of a
# port run to a Metal2 column at the side of the cell, which ends in the pin at the top edge.
# Sources on VSS and VDD go straight down or up on Metal1 to a tie strip.
proc moivo_qbias {} {
    load moivo_qbias -force
    set qbias::m2_shapes {}
    set qbias::taps {}
    set qbias::columns {}
    set gap 1.2
    set group_gap 3.0
    set core_x 7.5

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
    set qmirror_low_track 15.9
    set x_middle_track 17.8
    set strip_middle 18.2
    set pair_y 20.0
    set bp_track 22.0
    set vref_high_track 23.0
    set qmirror_high_track 24.0
    set nmirror_high_track 25.0
    set pb_high_track 26.0
    set pmos_y 27.0
    set x_high_track 30.3
    set ntap_y 31.3
    set well_top 32.6
    set ring_top 34.0
    set top 36.0

    # Q pair: dummy, A B B A eight times, dummy
    set pair_pitch [expr {8.68 + $gap}]
    set pattern [string repeat "abba" 8]
    set core_end [expr {$core_x + 34 * $pair_pitch - $gap}]
    for {set index 0} {$index < 34} {incr index} {
        set x [expr {$core_x + $index * $pair_pitch}]
        set device [qbias::fet sg13_lv_nmos xqpair$index $x $pair_y 0.5 8 1 top]
        if {$index == 0 || $index == 33} {
            qbias::dummy VSS $device [expr {$strip_middle + 0.8}]
            continue
        }
        qbias::pad_to qtail $device 1 $qtail_track
        if {[string index $pattern [expr {$index - 1}]] eq "a"} {
            qbias::pad_to qmirror $device 0 $qmirror_low_track
            qbias::gate_to VREF $device 0 $vref_high_track
        } else {
            qbias::pad_to X $device 0 $x_middle_track
            qbias::gate_to BP $device 0 $bp_track
        }
    }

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

    # Canceller pair: dummy, xm1, xm2, dummy. The drain of xm2 rises past the qtail track, so the
    # pair sits 2 um in from the core edge, between two source risers of the Q pair.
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

    # PMOS row in one n-well: the range-A diode, the four range-B diode fingers, the Q mirror and
    # the canceller mirror. Each mirror has one finger a side, which cannot be common-centroid, so
    # each goes dummy, diode, output, dummy.
    set pmos_width [expr {21.3 + 4 * 21.3 + 4 * 6.3 + 4 * 5.3 + 9 * $gap + 3 * $group_gap + 2.0}]
    set well_x0 [expr {$core_end - $pmos_width}]
    set ntap_middle [expr {$ntap_y + 0.4}]
    set x [expr {$well_x0 + 1.0}]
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
    set x [expr {$x - $gap + $group_gap}]
    foreach {prefix l mirror track_y} [list xqmirror 5 qmirror $qmirror_high_track \
            xnmirror 4 nmirror $nmirror_high_track] {
        foreach index {0 1 2 3} role {dummy diode output dummy} {
            set device [qbias::fet sg13_lv_pmos $prefix$index $x $pmos_y 1 $l 1 bottom]
            switch $role {
                dummy {
                    qbias::dummy VDD $device $ntap_middle
                }
                diode {
                    qbias::tie_gate $mirror $device
                    qbias::gate_to $mirror $device 0 $track_y
                    qbias::supply $device 1 $ntap_middle
                }
                output {
                    qbias::gate_to $mirror $device 0 $track_y
                    qbias::pad_to X $device 0 $x_high_track
                    qbias::supply $device 1 $ntap_middle
                }
            }
            set x [expr {$x + [dict get $device width] + $gap}]
        }
        set x [expr {$x - $gap + $group_gap}]
    }
    set well_x1 [expr {$x - $group_gap + 1.0}]
    if {$well_x1 > $core_end + 0.01} {
        error "moivo_qbias: PMOS row ends at $well_x1, past the core at $core_end"
    }
    qbias::paint_rect nwell $well_x0 [expr {$pmos_y - 0.3}] $well_x1 $well_top
    ntap_strip [qbias::snap [expr {$well_x0 + 0.5}]] $ntap_y [qbias::snap [expr {$well_x1 - 0.5}]]

    # columns
    # The Q mirror tracks are joined in the gap between the last two pair fingers, next to the
    # mirror, so that its upper track stays short and away from BP.
    set right [expr {$core_end + 1.5}]
    foreach net {IINTA pb_a IQ BP} x {2.0 3.0 4.0 5.0} {
        qbias::column $net $x 1
    }
    qbias::column qmirror [expr {$core_x + 32 * $pair_pitch - $gap / 2.0}] 0
    foreach net {X VREF nmirror pb_b IINTB} index {0 1 2 3 4} {
        qbias::column $net [expr {$right + $index}] [expr {$net ne "nmirror"}]
    }
    foreach {net track_y} [list IINTA $iint_track IINTB $iint_track \
            pb_a $pb_low_track pb_b $pb_low_track pb_a $pb_high_track pb_b $pb_high_track \
            IQ $iq_track X $iq_track X $x_middle_track X $x_high_track \
            VREF $vref_low_track VREF $vref_high_track BP $bp_track \
            qmirror $qmirror_low_track qmirror $qmirror_high_track \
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
    set vdd_x [expr {$well_x1 - 2.0}]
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
