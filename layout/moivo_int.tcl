# moivo_int: the integrator segments of both ranges and their tail gate switches
#
# Every segment is a tile of five rows (tails, PMOS switches, pair, mirror, NMOS switches), and its
# own nets stay inside it on short Metal3 tracks joined by Metal2 links at the tile's left side.
# Tiles stand side by side in bands, the two integrators of one bit next to each other. Shared nets
# run on Metal3 tracks across a band to Metal2 trunks right of the bands, which rise to the pins on
# the top edge. X is the exception: it runs on Metal3 over the pair devices, only as far as the last
# first-integrator gate of a band, and rises on a Metal3 trunk left of the bands.

# Device outlines for the generator with topc 0, nf 1 and the gate contact 0.45 um from the gate.
# At the kit's 0.22 um the gate contact's Metal1 and Via1 come too close to the drain's on the
# narrow and the short devices (M1.b, V1.b).
# kind w l -> width height drain_x source_x contact_y, unturned (gate contact centred at y 0.15)
set int_outline [dict create \
    {p 0.2 3.2}  {4.56 1.16 0.46 4.10 0.70} \
    {p 0.6 0.9}  {2.20 1.51 0.46 1.74 0.90} \
    {p 1 20}     {21.30 1.91 0.46 20.84 1.10} \
    {p 2 20}     {21.30 2.91 0.46 20.84 1.60} \
    {p 0.6 0.13} {1.43 1.51 0.46 0.97 0.90} \
    {p 0.3 1}    {2.30 1.21 0.46 1.84 0.75} \
    {n 0.15 8}   {8.74 0.93 0.15 8.59 0.675} \
    {n 0.15 20}  {20.74 0.93 0.15 20.59 0.675} \
    {n 0.15 3}   {3.74 0.93 0.15 3.59 0.675} \
    {n 0.15 14}  {14.74 0.93 0.15 14.59 0.675} \
    {n 0.3 0.13} {0.81 1.08 0.15 0.66 0.75} \
    {n 0.3 0.5}  {1.18 1.08 0.15 1.03 0.75} \
    {n 0.3 1}    {1.68 1.08 0.15 1.53 0.75}]

set int_pitch 0.52

# Links of a tile's own nets run the height of the band, so they stand well apart: at 0.6 um the
# tail and the output link coupled 11 fF.
set int_link_pitch 1.4
set int_wire 0.3
set int_gap 0.5

# square of via and both metals, centred
proc int_via {layer x y} {
    global int_wire
    set half [expr {$int_wire / 2.0}]
    grid_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc int_vline {x y0 y1 {width 0.32}} {
    set half [expr {$width / 2.0}]
    grid_rect m2 [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc int_hline {y x0 x1} {
    global int_wire
    set half [expr {$int_wire / 2.0}]
    grid_rect m3 [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc int_add {list item} {
    if {$item ni $list} {
        lappend list $item
    }
    return $list
}

# Common centroid with dummies at the ends. One unit (dummy A B dummy) has one finger a side,
# because the minimum width leaves nothing to split.
proc int_pattern {weight} {
    return [dict get {1 {d a b d} 2 {d a b b a d} 4 {d a b b a a b b a d}} $weight]
}

# Channels under and over the devices of each row, the lowest track first under them and the
# nearest first over them. t, m, s and g stand for a tile's own nets, ON0 to OFF3 and pb for the
# band's, the rest are shared. A supply or VREF track lies between X, LP, BP and the enables in every
# channel, because two of them side by side across a band coupled several fF. The mirror row is
# flipped onto the pair's upper channel, so that each mirror node is one short track.
# X takes no channel. It loads R1 inside the Q loop, and between two VSS tracks across every band
# it carried over 200 fF. Its line lies over the pair devices, between the gate contacts and the
# drain contacts, where no Metal2 runs and the nearest track is over 2 um away.
set int_rows {
    tail    {p {VDD g} {t VDD}}
    pswitch {p {ON0 OFF0 ON1 OFF1 ON2 OFF2 ON3 OFF3 pb VDD BP VSS LP VDD} {s g VDD}}
    pair    {p {VSS LP VREF BP VSS t} {m s t} X}
    mirror  {n {VSS} {VSS}}
    nswitch {n {ON0 OFF0 ON1 OFF1 ON2 OFF2 ON3 OFF3 pb VSS BP VSS LP VREF} {s t g VSS}}
}
set int_row_order {tail pswitch pair mirror nswitch}

# trunks left to right, which is also the order of the pins, with X alone at the left edge. pb_b
# keeps pb_a and VDD, which share a channel level in the core, apart.
set int_trunks {VSS LP VREF BP VDD pb_b pb_a
    ON_A0 OFF_A0 ON_A1 OFF_A1 ON_A2 OFF_A2 ON_A3 OFF_A3
    ON_B0 OFF_B0 ON_B1 OFF_B1 ON_B2 OFF_B2 ON_B3 OFF_B3}

proc int_net {roles slot} {
    if {[dict exists $roles $slot]} {
        return [dict get $roles $slot]
    }
    return $slot
}

proc int_devices_width {devices} {
    global int_outline int_gap
    set width 0.0
    foreach device $devices {
        lassign $device name type w l
        set width [expr {$width + [lindex [dict get $int_outline [list $type $w $l]] 1] + $int_gap}]
    }
    return $width
}

# Devices of one segment by row, {name kind w l drain gate source}, and the nets of its roles.
# The first integrator's tile carries the tail gate switch of its bit.
proc int_tile {range integrator bit weight} {
    set r [string tolower $range]
    set tag $integrator$r$bit
    set tail t$tag
    set mirror m$tag
    set out s$tag
    set g g$r$bit
    set on ON_$range$bit
    set off OFF_$range$bit
    set bias pb_$r
    lassign [expr {$integrator == 1 ? {X LP BP} : {BP VREF LP}}] inp inn node
    set mirror_l [dict get {1A 8 2A 20 1B 3 2B 14} $integrator$range]
    if {$range eq "A"} {
        set pair {p 0.2 3.2}
        set fingers $weight
        set tail_w 1
    } else {
        set pair {p 0.6 0.9}
        set fingers [expr {4 * $weight}]
        set tail_w 2
    }
    set roles [dict create t $tail m $mirror s $out g $g pb $bias]
    foreach b {0 1 2 3} {
        dict set roles ON$b ON_$range$b
        dict set roles OFF$b OFF_$range$b
    }
    set rows {}

    # tails
    set devices {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend devices [list xm5${tag}_$finger p $tail_w 20 $tail $g VDD]
    }
    dict set rows tail [list VDD $devices]

    # PMOS switches
    set devices [list [list xtp$tag p 0.6 0.13 $out $off $node]]
    if {$integrator == 1} {
        lappend devices [list xgp$tag p 0.3 1 $g $off $bias]
        lappend devices [list xup$tag p 0.3 1 $g $on VDD]
    }
    dict set rows pswitch [list VDD $devices]

    # pair, in an n-well on its common source
    set index 0
    set devices {}
    foreach role [int_pattern $weight] {
        set nets [dict get [dict create d [list $tail $tail $tail] a [list $mirror $inp $tail] \
            b [list $out $inn $tail]] $role]
        lappend devices [list xp${tag}_$index {*}$pair {*}$nets]
        incr index
    }
    dict set rows pair [list $tail $devices]

    # mirror
    set index 0
    set devices {}
    foreach role [int_pattern $weight] {
        set nets [dict get [dict create d {VSS VSS VSS} a [list $mirror $mirror VSS] \
            b [list $out $mirror VSS]] $role]
        lappend devices [list xn${tag}_$index n 0.15 $mirror_l {*}$nets]
        incr index
    }

    # Each mirror device stands over the pair device of the same role, its drain contact on the
    # same line, so that stubs from above and below meet only on their own net.
    global int_outline int_gap
    lassign [dict get $int_outline $pair] pair_length pair_across - - pair_contact
    lassign [dict get $int_outline [list n 0.15 $mirror_l]] - - - - mirror_contact
    set spacing [list [expr {$pair_across + $int_gap}] [expr {$pair_contact - $mirror_contact}]]
    dict set rows mirror [list VSS $devices $spacing]

    # NMOS switches and holds
    set devices [list [list xtn$tag n 0.3 0.13 $out $on $node]]
    lappend devices [list xhold$tag n 0.3 0.5 $out $off VREF]
    lappend devices [list xholdt$tag n 0.3 0.5 $tail $off VREF]
    if {$integrator == 1} {
        lappend devices [list xgn$tag n 0.3 1 $g $on $bias]
    }
    dict set rows nswitch [list VSS $devices]

    set links [list $tail $out]
    if {$integrator == 1} {
        lappend links $g
    }
    return [list $roles $rows $links [list $mirror]]
}

# One row. A block is {x roles tie devices}. Returns the stubs {net x y} that end on tracks, the
# tracks {slot y}, the top of the row and the lines over the devices {net y}. A flipped row stands
# its devices upside down with their drains and gates on the tracks below, which are those of the
# row underneath ({slot y} in below). Gates on a net in over rise to its line instead.
proc int_row {kind y lower upper blocks {flip 0} {below {}} {over {}}} {
    global int_outline int_pitch int_gap
    set height 0
    foreach block $blocks {
        foreach device [lindex $block 3] {
            lassign $device name type w l
            set height [expr {max($height, [lindex [dict get $int_outline [list $type $w $l]] 0])}]
        }
    }

    # Devices over 10 um long get a second tie strip under them, for LU.a and LU.b.
    set device_y [on_grid [expr {$y + [llength $lower] * $int_pitch + 0.2}]]
    set ties [expr {$height > 10.0 ? 2 : 1}]
    if {$ties == 2} {
        set device_y [expr {$device_y + 1.25}]
    }
    set tie_y [expr {$device_y + $height + 0.45}]
    set top [expr {$tie_y + 1.25 + ([llength $upper] - 1) * $int_pitch + $int_pitch / 2.0}]

    # line over the devices, midway between the highest gate contact and the lowest drain stub
    set lines {}
    if {$over ne ""} {
        set low -1e6
        set high 1e6
        foreach block $blocks {
            foreach device [lindex $block 3] {
                lassign $device name type w l
                lassign [dict get $int_outline [list $type $w $l]] length across drain_x source_x
                set bottom [expr {$device_y + $height - $length}]
                set gate_top [expr {$bottom + $length - ($drain_x + $source_x) / 2.0 + ($l >= 3 ? 0.15 : 0.1)}]
                set low [expr {max($low, $gate_top)}]
                set high [expr {min($high, $bottom + $length - $drain_x - 0.1)}]
            }
        }
        if {$flip || $high - $low < 0.3} {
            error "moivo_int: no room for $over over the devices"
        }
        set line_y [on_grid [expr {($low + $high) / 2.0}]]
        foreach net $over {
            lappend lines $net $line_y
        }
    }

    set tracks {}
    set lower_ys {}
    set index 0
    foreach slot $lower {
        set track [expr {$y + $int_pitch / 2.0 + $index * $int_pitch}]
        lappend tracks $slot $track
        lappend lower_ys $track
        incr index
    }
    set upper_ys {}
    set index 0
    foreach slot $upper {
        set track [expr {$tie_y + 1.25 + $index * $int_pitch}]
        lappend tracks $slot $track
        lappend upper_ys $track
        incr index
    }

    set stubs {}
    foreach block $blocks {
        lassign $block x roles tie devices spacing

        # where a net has two tracks, its stubs take the one nearer the devices
        set lower_y {}
        foreach {slot track} $below {
            dict set lower_y [int_net $roles $slot] $track
        }
        foreach slot $lower track $lower_ys {
            dict set lower_y [int_net $roles $slot] $track
        }
        set upper_y {}
        foreach slot [lreverse $upper] track [lreverse $upper_ys] {
            dict set upper_y [int_net $roles $slot] $track
        }

        set start [on_grid $x]
        if {$spacing ne ""} {
            lassign $spacing pitch offset
            set x [expr {$x + $offset}]
        }
        set contacts {}
        foreach device $devices {
            lassign $device name type w l drain gate source
            lassign [dict get $int_outline [list $type $w $l]] length across drain_x source_x contact_y
            set x [on_grid $x]
            set kit [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]

            # The long gates get their contact in the middle only, because the kit's bar of poly
            # contacts, Metal1 and Metal2 along the whole gate put several fF on every mirror node.
            set options {}
            if {$l >= 3} {
                set options [list polycov [expr {int(150.0 / $l)}] viagate 0]
            }
            if {$flip} {
                set bottom [on_grid $device_y]
            } else {
                set bottom [on_grid [expr {$device_y + $height - $length}]]
            }
            device $kit $name $x $bottom w $w l $l nf 1 topc 0 botc 1 gate_to_polycont 0.45 {*}$options
            select cell $name
            clockwise 90
            if {$flip} {
                upsidedown
            }
            select clear
            if {$flip} {
                set drain_y [expr {$bottom + $drain_x}]
                set source_y [expr {$bottom + $source_x}]
            } else {
                set drain_y [expr {$bottom + $length - $drain_x}]
                set source_y [expr {$bottom + $length - $source_x}]
            }

            # gate from the middle of the device, with Metal1 for the contact's area (M1.d)
            set gate_y [expr {($drain_y + $source_y) / 2.0}]
            set gate_x [expr {$x + 0.15}]
            if {[dict exists $lines $gate]} {
                set track [dict get $lines $gate]
            } else {
                set track [dict get $lower_y $gate]
            }
            int_vline $gate_x $track $gate_y 0.2
            int_via via2 $gate_x $track
            lappend stubs [list $gate $gate_x $track]
            grid_rect m1 [expr {$x - 0.1}] [expr {$gate_y - 0.15}] [expr {$x + 0.25}] [expr {$gate_y + 0.15}]
            if {$options ne ""} {
                int_via via1 $gate_x $gate_y
            }

            set contact_x [expr {$x + $contact_y}]
            if {$flip} {
                set track [dict get $lower_y $drain]
                int_vline $contact_x $track $drain_y 0.2
                int_via via2 $contact_x $track
                lappend stubs [list $drain $contact_x $track]
                lappend contacts [list $contact_x $source_y $source 0.2]
            } else {
                set track [dict get $lower_y $source]
                int_vline $contact_x $track $source_y 0.2
                int_via via2 $contact_x $track
                lappend stubs [list $source $contact_x $track]
                lappend contacts [list $contact_x $drain_y $drain 0.2]
            }

            # The narrow devices' contacts carry too little Metal1 (M1.d), so every one gets a patch.
            foreach contact_y [list $source_y $drain_y] {
                grid_rect m1 [expr {$contact_x - 0.1}] [expr {$contact_y - 0.15}] \
                    [expr {$contact_x + 0.25}] [expr {$contact_y + 0.15}]
            }
            if {$spacing ne ""} {
                set x [expr {$x + $pitch}]
            } else {
                set x [expr {$x + $across + $int_gap}]
            }
        }

        # tie strips, and the block's own n-well in a PMOS row
        set tie_x [expr {$x + 0.3}]
        set strips [list $tie_y]
        if {$ties == 2} {
            lappend strips [expr {$device_y - 1.25}]
            grid_rect m1 [expr {$tie_x - 0.2}] [expr {$device_y - 1.25}] [expr {$tie_x + 0.4}] $tie_y
        }
        foreach strip $strips {
            set implant [expr {$kind eq "p" ? "nsd" : "psd"}]
            set contact [expr {$kind eq "p" ? "nsc" : "psc"}]
            grid_rect $implant $start $strip [expr {$tie_x + 0.4}] [expr {$strip + 0.8}]
            grid_rect $contact [expr {$start + 0.2}] [expr {$strip + 0.2}] [expr {$tie_x + 0.2}] [expr {$strip + 0.6}]
            grid_rect m1 $start $strip [expr {$tie_x + 0.4}] [expr {$strip + 0.8}]
        }
        if {$kind eq "p"} {
            set well_y [expr {$ties == 2 ? $device_y - 1.65 : $device_y}]
            grid_rect nwell [expr {$start - 0.4}] $well_y [expr {$tie_x + 0.8}] [expr {$tie_y + 1.2}]
        }
        int_via via1 $tie_x [expr {$tie_y + 0.4}]
        lappend contacts [list $tie_x [expr {$tie_y + 0.4}] $tie 0.32]

        # drains and the tie up to their tracks
        foreach contact $contacts {
            lassign $contact cx cy net width
            set track [dict get $upper_y $net]
            int_vline $cx $cy $track $width
            int_via via2 $cx $track
            lappend stubs [list $net $cx $track]
        }
    }
    return [list $stubs $tracks $top $lines]
}

# Tiles of one band from x left, each {integrator bit weight}: the tile data with its left edge, and
# the band's right edge.
proc int_plan {range tiles left} {
    global int_row_order int_link_pitch
    set x $left
    set plan {}
    foreach {integrator bit weight} $tiles {
        lassign [int_tile $range $integrator $bit $weight] roles rows links unlinked
        set width 0.0
        foreach row $int_row_order {
            lassign [dict get $rows $row] tie devices spacing
            if {$spacing ne ""} {
                lassign $spacing pitch offset
                set row_width [expr {[llength $devices] * $pitch + $offset}]
            } else {
                set row_width [int_devices_width $devices]
            }
            set width [expr {max($width, $row_width)}]
        }
        set start [expr {$x + [llength $links] * $int_link_pitch + 0.8}]
        lappend plan [list $x $start $roles $rows $links $unlinked]

        # a tile's wells end 1.1 um past its widest row, and the next tile begins 1 um further on
        set x [expr {$start + $width + 1.1 + 1.0}]
    }
    return [list $plan [expr {$x - 1.0}]]
}

# Draws one band from y, with every tile's own tracks and links. Returns the shared tracks
# {net y}, the band's top and the lines over the devices {net y reach}, reach being the last stub.
proc int_band {range plan y} {
    global int_rows int_row_order int_link_pitch
    set r [string tolower $range]

    # enables of the bits that the band holds
    set present {}
    foreach tile $plan {
        lassign $tile x0 start roles rows
        foreach row $int_row_order {
            foreach device [lindex [dict get $rows $row] 1] {
                foreach net [lrange $device 4 6] {
                    if {[regexp {^(ON|OFF)_[AB](\d)$} $net -> kind bit]} {
                        set present [int_add $present $bit]
                    }
                }
            }
        }
    }

    # rows
    set stubs {}
    set shared {}
    set lines {}
    set previous {}
    foreach row $int_row_order {
        lassign [dict get $int_rows $row] kind lower upper over
        set channel {}
        foreach slot $lower {
            if {[regexp {^(ON|OFF)(\d)$} $slot -> name bit] && $bit ni $present} {
                continue
            }
            lappend channel $slot
        }
        set blocks {}
        foreach tile $plan {
            lassign $tile x0 start roles rows
            lassign [dict get $rows $row] tie devices spacing
            lappend blocks [list $start $roles $tie $devices $spacing]
        }
        set flip [expr {$row eq "mirror"}]
        lassign [int_row $kind $y $channel $upper $blocks $flip $previous $over] row_stubs row_tracks y row_lines
        foreach {net track} $row_lines {
            set reach 0.0
            foreach stub $row_stubs {
                lassign $stub stub_net stub_x
                if {$stub_net eq $net} {
                    set reach [expr {max($reach, $stub_x)}]
                }
            }
            lappend lines [list $net $track $reach]
        }
        set previous [lrange $row_tracks end-[expr {2 * [llength $upper] - 1}] end]
        lappend stubs {*}$row_stubs
        set band_roles [lindex $plan 0 2]
        foreach {slot track} $row_tracks {
            if {$slot ni {t m s g}} {
                lappend shared [int_net $band_roles $slot] $track
            }
        }
    }

    # each tile's own nets: tracks over their stubs and to the link, links across the rows
    foreach tile $plan {
        lassign $tile x0 start roles rows links unlinked
        set slot 0
        foreach net [concat $links $unlinked] {
            set link_x {}
            if {$net in $links} {
                set link_x [expr {$x0 + 0.16 + $slot * $int_link_pitch}]
                incr slot
            }
            set reach {}
            foreach stub $stubs {
                lassign $stub stub_net stub_x stub_y
                if {$stub_net ne $net} {
                    continue
                }
                set key [format %.3f $stub_y]
                if {[dict exists $reach $key]} {
                    lassign [dict get $reach $key] low high
                    dict set reach $key [list [expr {min($low, $stub_x)}] [expr {max($high, $stub_x)}]]
                } else {
                    dict set reach $key [list $stub_x $stub_x]
                }
            }
            set ys [lsort -real [dict keys $reach]]
            foreach track $ys {
                lassign [dict get $reach $track] low high
                if {$link_x ne ""} {
                    set low $link_x
                    int_via via2 $link_x $track
                }
                int_hline $track $low $high
            }
            if {$link_x ne ""} {
                int_vline $link_x [lindex $ys 0] [lindex $ys end]
            }
        }
    }

    return [list $shared $y $lines]
}

proc moivo_int {} {
    global int_trunks
    load moivo_int -force

    # bands, the bottom one first: range B in two, range A in one
    set bands {
        B {1 3 4 2 3 4}
        B {1 0 1 2 0 1 1 1 1 2 1 1 1 2 2 2 2 2}
        A {1 0 1 2 0 1 1 1 1 2 1 1 1 2 2 2 2 2 1 3 4 2 3 4}
    }
    # X trunk at the left edge, clear of the shared tracks by more than 1 um
    set x_trunk 0.5
    set left 2.0
    set plans {}
    set right 0.0
    foreach {range tiles} $bands {
        lassign [int_plan $range $tiles $left] plan width
        lappend plans $range $plan
        set right [expr {max($right, $width)}]
    }
    set trunk_x {}
    set x [expr {$right + 1.0}]
    foreach net $int_trunks {
        dict set trunk_x $net $x
        set x [expr {$x + 0.8}]
    }
    set width [expr {$x - 0.8 + 0.16}]

    set y 0.0
    set shared {}
    set lines {}
    foreach {range plan} $plans {
        lassign [int_band $range $plan $y] band_shared y band_lines
        lappend shared {*}$band_shared
        lappend lines {*}$band_lines
        set y [expr {$y + 0.3}]
    }
    set top $y
    set pin_top [expr {$top + 1.0}]

    # shared tracks across the bands to their trunks
    set low {}
    foreach {net track} $shared {
        set trunk [dict get $trunk_x $net]
        int_hline $track [expr {$left + 0.16}] $trunk
        int_via via2 $trunk $track
        if {![dict exists $low $net] || $track < [dict get $low $net]} {
            dict set low $net $track
        }
    }

    # X from the last gate of each band to its trunk, which is the pin
    set bottom $pin_top
    foreach line $lines {
        lassign $line net track reach
        if {$net ne "X"} {
            error "moivo_int: no trunk for the line of $net"
        }
        int_hline $track $x_trunk $reach
        set bottom [expr {min($bottom, $track)}]
    }
    grid_rect m3 [expr {$x_trunk - 0.15}] [expr {$bottom - 0.15}] [expr {$x_trunk + 0.15}] $pin_top
    set box [list m3 [on_grid [expr {$x_trunk - 0.25}]] [on_grid [expr {$pin_top - 0.5}]] \
        [on_grid [expr {$x_trunk + 0.25}]] [on_grid $pin_top]]
    pin X {*}$box
    set pins [dict create X $box]

    # trunks up to the pins on the top edge
    foreach net $int_trunks {
        set trunk [dict get $trunk_x $net]
        int_vline $trunk [dict get $low $net] [expr {$pin_top - 0.25}]
        int_via via2 $trunk [expr {$pin_top - 0.25}]
        set box [list m3 [on_grid [expr {$trunk - 0.25}]] [on_grid [expr {$pin_top - 0.5}]] \
            [on_grid [expr {$trunk + 0.25}]] [on_grid $pin_top]]
        pin $net {*}$box
        dict set pins $net $box
    }

    puts "moivo_int bounding box: 0 0 [on_grid $width] [on_grid $pin_top]"
    write_cell moivo_int
    return $pins
}
