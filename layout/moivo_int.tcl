# moivo_int: the integrator segments of both ranges and their tail gate switches
#
# Each range is one column of rows: tails, pairs, mirrors and switches, every segment of both
# integrators mixed in. Every device is turned a quarter clockwise, so the long channels stand
# upright and a row holds many of them. Sources and gates leave on Metal2 stubs down to the Metal3
# tracks under the row, drains and the row's well ties on stubs up to the tracks over it.
# No two rows share a channel, so stubs of different nets never meet. Tracks of shared nets end on
# a Metal2 trunk right of the column, tracks of the segments' own nets on a Metal2 link left of
# it. The trunks rise into a header of Metal3 rails that joins the two columns, and the ports
# leave on Metal3 pins at the top edge.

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
set int_wire 0.3
set int_gap 0.5

proc int_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc int_rect {layer x0 y0 x1 y1} {
    rect $layer [int_grid $x0] [int_grid $y0] [int_grid $x1] [int_grid $y1]
}

# square of via and both metals, centred
proc int_via {layer x y} {
    global int_wire
    set half [expr {$int_wire / 2.0}]
    int_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc int_vline {x y0 y1 {width 0.32}} {
    set half [expr {$width / 2.0}]
    int_rect m2 [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc int_hline {y x0 x1} {
    global int_wire
    set half [expr {$int_wire / 2.0}]
    int_rect m3 [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc int_add {list item} {
    if {$item ni $list} {
        lappend list $item
    }
    return $list
}

# A row is {kind blocks}, a block {tie devices}, a device {name kind w l drain gate source}. Each
# block gets its own tie strip, and in a PMOS row its own n-well on the tie's net. A device turned
# clockwise has its gate along its left side at x 0.15, its drain on top and its source at the
# bottom, both at x contact_y. Returns the tracks {net y ...}, the right edge and the top of the row.
proc int_row {x0 y row} {
    global int_outline int_pitch int_gap
    lassign $row kind blocks

    # channels
    set lower {}
    set upper {}
    set height 0
    foreach block $blocks {
        lassign $block tie devices
        foreach device $devices {
            lassign $device name type w l drain gate source
            set lower [int_add $lower $gate]
            set lower [int_add $lower $source]
            set upper [int_add $upper $drain]
            set height [expr {max($height, [lindex [dict get $int_outline [list $type $w $l]] 0])}]
        }
        set upper [int_add $upper $tie]
    }
    set tracks {}
    set lower_y {}
    foreach net $lower {
        set track [expr {$y + $int_pitch / 2.0 + [dict size $lower_y] * $int_pitch}]
        dict set lower_y $net $track
        lappend tracks $net $track
    }
    # Devices over 10 um long get a second tie strip under them, for LU.a and LU.b.
    set device_y [int_grid [expr {$y + [llength $lower] * $int_pitch + 0.2}]]
    set ties [expr {$height > 10.0 ? 2 : 1}]
    if {$ties == 2} {
        set device_y [expr {$device_y + 1.25}]
    }
    set tie_y [expr {$device_y + $height + 0.45}]

    # blocks, each with its tie strip over the devices
    set x $x0
    set contacts {}
    foreach block $blocks {
        lassign $block tie devices
        set start [int_grid $x]
        foreach device $devices {
            lassign $device name type w l drain gate source
            lassign [dict get $int_outline [list $type $w $l]] length across drain_x source_x contact_y
            set x [int_grid $x]
            set bottom [int_grid [expr {$device_y + $height - $length}]]
            device [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}] $name $x $bottom \
                w $w l $l nf 1 topc 0 botc 1 gate_to_polycont 0.45
            select cell $name
            clockwise 90
            select clear

            # gate from the middle of the device, with Metal1 for the contact's area (M1.d)
            set gate_y [expr {$bottom + $length - ($drain_x + $source_x) / 2.0}]
            int_vline [expr {$x + 0.15}] [dict get $lower_y $gate] $gate_y 0.2
            int_via via2 [expr {$x + 0.15}] [dict get $lower_y $gate]
            int_rect m1 [expr {$x - 0.1}] [expr {$gate_y - 0.15}] [expr {$x + 0.25}] [expr {$gate_y + 0.15}]

            set contact_x [expr {$x + $contact_y}]
            set source_y [expr {$bottom + $length - $source_x}]
            int_vline $contact_x [dict get $lower_y $source] $source_y 0.2
            int_via via2 $contact_x [dict get $lower_y $source]
            if {$gate eq $source} {
                int_hline [dict get $lower_y $gate] [expr {$x + 0.15}] $contact_x
                int_rect m2 [expr {$x + 0.15}] [expr {[dict get $lower_y $gate] - 0.15}] \
                    $contact_x [expr {[dict get $lower_y $gate] + 0.15}]
            }
            lappend contacts [list $contact_x [expr {$bottom + $length - $drain_x}] $drain 0.2]

            # The narrow devices' contacts carry too little Metal1 (M1.d), so every one gets a patch.
            foreach contact_y [list $source_y [expr {$bottom + $length - $drain_x}]] {
                int_rect m1 [expr {$contact_x - 0.1}] [expr {$contact_y - 0.15}] \
                    [expr {$contact_x + 0.25}] [expr {$contact_y + 0.15}]
            }
            set x [expr {$x + $across + $int_gap}]
        }
        set tie_x [expr {$x + 0.3}]
        set strips [list $tie_y]
        if {$ties == 2} {
            lappend strips [expr {$device_y - 1.25}]
            int_rect m1 [expr {$tie_x - 0.2}] [expr {$device_y - 1.25}] [expr {$tie_x + 0.4}] $tie_y
        }
        foreach strip $strips {
            if {$kind eq "p"} {
                int_rect nsd $start $strip [expr {$tie_x + 0.4}] [expr {$strip + 0.8}]
                int_rect nsc [expr {$start + 0.2}] [expr {$strip + 0.2}] [expr {$tie_x + 0.2}] [expr {$strip + 0.6}]
            } else {
                int_rect psd $start $strip [expr {$tie_x + 0.4}] [expr {$strip + 0.8}]
                int_rect psc [expr {$start + 0.2}] [expr {$strip + 0.2}] [expr {$tie_x + 0.2}] [expr {$strip + 0.6}]
            }
            int_rect m1 $start $strip [expr {$tie_x + 0.4}] [expr {$strip + 0.8}]
        }
        if {$kind eq "p"} {
            set well_y [expr {$ties == 2 ? $device_y - 1.65 : $device_y}]
            int_rect nwell [expr {$start - 0.4}] $well_y [expr {$tie_x + 0.8}] [expr {$tie_y + 1.2}]
        }
        int_via via1 $tie_x [expr {$tie_y + 0.4}]
        lappend contacts [list $tie_x [expr {$tie_y + 0.4}] $tie 0.32]

        # next block's well 1.8 um clear of this one (NW.b1)
        set x [expr {$tie_x + 0.8 + 2.2}]
    }

    # drains and ties up to their tracks
    set upper_y {}
    foreach net $upper {
        set track [expr {$tie_y + 1.25 + [dict size $upper_y] * $int_pitch}]
        dict set upper_y $net $track
        lappend tracks $net $track
    }
    foreach contact $contacts {
        lassign $contact cx cy net width
        int_vline $cx $cy [dict get $upper_y $net] $width
        int_via via2 $cx [dict get $upper_y $net]
    }

    set top [expr {$tie_y + 1.25 + ([llength $upper] - 1) * $int_pitch + $int_pitch / 2.0}]
    return [list $tracks [expr {$x - 2.2}] $top]
}

# Common centroid with dummies at the ends. One unit (dummy A B dummy) has one finger a side,
# because the minimum width leaves nothing to split.
proc int_pattern {weight} {
    return [dict get {1 {d a b d} 2 {d a b b a d} 4 {d a b b a a b b a d}} $weight]
}

# Pieces of one segment and its switches that stay together in a row: {row_type tie devices}.
# Tails and PMOS switches sit in n-wells on VDD, each pair in an n-well on its own common source,
# mirrors and NMOS switches on the substrate. Each integrator's mirrors get rows of their own,
# because their lengths differ.
proc int_segment_pieces {range integrator bit weight} {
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
    set pieces {}

    # tail fingers and the switch PMOS devices
    set devices [list [list xtp$tag p 0.6 0.13 $out $off $node]]
    if {$integrator == 1} {
        lappend devices [list xgp$tag p 0.3 1 $g $off $bias]
        lappend devices [list xup$tag p 0.3 1 $g $on VDD]
    }
    lappend pieces [list pswitch VDD $devices]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend pieces [list tail VDD [list [list xm5${tag}_$finger p $tail_w 20 $tail $g VDD]]]
    }

    # pair
    set index 0
    set devices {}
    foreach role [int_pattern $weight] {
        set nets [dict get [dict create d [list $tail $tail $tail] a [list $mirror $inp $tail] \
            b [list $out $inn $tail]] $role]
        lappend devices [list xp${tag}_$index {*}$pair {*}$nets]
        incr index
    }
    lappend pieces [list pair $tail $devices]

    # mirror and the switch NMOS devices
    set index 0
    set devices {}
    foreach role [int_pattern $weight] {
        set nets [dict get [dict create d {VSS VSS VSS} a [list $mirror $mirror VSS] \
            b [list $out $mirror VSS]] $role]
        lappend devices [list xn${tag}_$index n 0.15 $mirror_l {*}$nets]
        incr index
    }
    lappend pieces [list mirror$integrator VSS $devices]
    set devices [list [list xtn$tag n 0.3 0.13 $out $on $node]]
    lappend devices [list xhold$tag n 0.3 0.5 $out $off VREF]
    lappend devices [list xholdt$tag n 0.3 0.5 $tail $off VREF]
    if {$integrator == 1} {
        lappend devices [list xgn$tag n 0.3 1 $g $on $bias]
    }
    lappend pieces [list nswitch VSS $devices]
    return $pieces
}

proc int_piece_width {piece} {
    global int_outline int_gap
    set width 0.0
    foreach device [lindex $piece 2] {
        lassign $device name type w l
        set width [expr {$width + [lindex [dict get $int_outline [list $type $w $l]] 1] + $int_gap}]
    }
    return $width
}

# Pieces fill rows of at most the given width, widest first, each into the first row with room.
# Pieces on one tie net share a block. A new block costs 3.3 um for its tie and the well gap.
proc int_pack {pieces width} {
    set rows {}
    foreach type {tail pswitch pair mirror1 mirror2 nswitch} {
        set sized {}
        foreach piece $pieces {
            if {[lindex $piece 0] eq $type} {
                lappend sized [list [int_piece_width $piece] $piece]
            }
        }
        set filled {}
        foreach entry [lsort -real -decreasing -index 0 $sized] {
            lassign $entry size piece
            lassign $piece piece_type tie devices
            set placed 0
            for {set index 0} {$index < [llength $filled] && !$placed} {incr index} {
                lassign [lindex $filled $index] used blocks
                set block [lsearch -exact -index 0 $blocks $tie]
                set extra [expr {$block < 0 ? $size + 3.3 : $size}]
                if {$used + $extra <= $width} {
                    if {$block < 0} {
                        lappend blocks [list $tie $devices]
                    } else {
                        lset blocks $block 1 [concat [lindex $blocks $block 1] $devices]
                    }
                    lset filled $index [list [expr {$used + $extra}] $blocks]
                    set placed 1
                }
            }
            if {!$placed} {
                lappend filled [list [expr {$size + 3.3}] [list [list $tie $devices]]]
            }
        }
        foreach row $filled {
            lappend rows [list [dict get {tail p pswitch p pair p mirror1 n mirror2 n nswitch n} $type] \
                [lindex $row 1]]
        }
    }
    return $rows
}

# One range: links from x0, the rows, then the trunks. Segments are {integrator bit weight ...}.
# Returns the trunk x of each shared net, the column's top and its right edge.
proc int_column {range x0 width trunk_nets segments} {
    set pieces {}
    set locals {}
    foreach {integrator bit weight} $segments {
        set tag $integrator[string tolower $range]$bit
        lappend locals t$tag m$tag s$tag
        lappend pieces {*}[int_segment_pieces $range $integrator $bit $weight]
    }

    # rows
    set rows_x [expr {$x0 + [llength $locals] * 0.6 + 0.8}]
    set y 0.0
    set tracks {}
    set right $rows_x
    foreach row [int_pack $pieces $width] {
        lassign [int_row $rows_x $y $row] row_tracks row_right y
        set right [expr {max($right, $row_right)}]
        lappend tracks {*}$row_tracks
    }

    # trunks right of the rows, links left of them
    set trunk_x {}
    set x [expr {$right + 1.0}]
    foreach net $trunk_nets {
        dict set trunk_x $net $x
        set x [expr {$x + 0.8}]
    }
    set link_x {}
    set slot 0
    foreach net $locals {
        dict set link_x $net [expr {$x0 + 0.16 + $slot * 0.6}]
        incr slot
    }
    set low {}
    set high {}
    foreach {net track} $tracks {
        if {[dict exists $trunk_x $net]} {
            continue
        }
        if {![dict exists $low $net] || $track < [dict get $low $net]} {
            dict set low $net $track
        }
        if {![dict exists $high $net] || $track > [dict get $high $net]} {
            dict set high $net $track
        }
    }
    dict for {net bottom} $low {
        int_vline [dict get $link_x $net] $bottom [dict get $high $net]
    }

    # tracks on Metal3
    foreach {net track} $tracks {
        if {[dict exists $trunk_x $net]} {
            int_hline $track $rows_x [dict get $trunk_x $net]
            int_via via2 [dict get $trunk_x $net] $track
        } else {
            int_hline $track [dict get $link_x $net] $right
            int_via via2 [dict get $link_x $net] $track
        }
    }
    return [list $trunk_x $y [expr {$x - 0.8 + 0.16}]]
}

proc moivo_int {{widths {A 45.0 B 80.0}}} {
    load moivo_int -force
    set ports {X LP BP VREF pb_a pb_b ON_A0 ON_A1 ON_A2 ON_A3 OFF_A0 OFF_A1 OFF_A2 OFF_A3
        ON_B0 ON_B1 ON_B2 ON_B3 OFF_B0 OFF_B1 OFF_B2 OFF_B3 VDD VSS}

    # one column for each range
    set x 0.0
    set top 0.0
    set trunks {}
    foreach range {A B} {
        set r [string tolower $range]
        set nets [list X LP BP VREF VDD VSS pb_$r]
        set segments {}
        foreach bit {0 1 2 3} weight {1 1 2 4} {
            lappend nets ON_$range$bit OFF_$range$bit g$r$bit
            lappend segments 1 $bit $weight 2 $bit $weight
        }
        lassign [int_column $range $x [dict get $widths $range] $nets $segments] trunk_x column_top width
        set top [expr {max($top, $column_top)}]
        dict for {net trunk} $trunk_x {
            dict lappend trunks $net $trunk
        }
        set x [expr {$width + 1.0}]
    }

    # header rails join the trunks of each net, the first trunk of a port rises to its pin
    set rail [expr {$top + 1.0}]
    set joined 0
    dict for {net xs} $trunks {
        incr joined [expr {[llength $xs] > 1}]
    }
    set pin_top [expr {$top + 1.0 + $joined * 0.6 + 1.0}]
    set pins {}
    dict for {net xs} $trunks {
        set first [lindex $xs 0]
        set last [lindex $xs end]
        if {[llength $xs] > 1} {
            int_hline $rail $first $last
        }
        foreach trunk $xs {
            if {$net in $ports && $trunk == $first} {
                set end [expr {$pin_top - 0.25}]
            } else {
                set end [expr {[llength $xs] > 1 ? $rail : $top}]
            }
            int_vline $trunk 0.16 $end
            if {[llength $xs] > 1} {
                int_via via2 $trunk $rail
            }
        }
        if {[llength $xs] > 1} {
            set rail [expr {$rail + 0.6}]
        }
        if {$net in $ports} {
            int_via via2 $first [expr {$pin_top - 0.25}]
            set box [list m3 [int_grid [expr {$first - 0.25}]] [int_grid [expr {$pin_top - 0.5}]] \
                [int_grid [expr {$first + 0.25}]] [int_grid $pin_top]]
            pin $net {*}$box
            dict set pins $net $box
        }
    }

    puts "moivo_int bounding box: 0 0 [int_grid $width] [int_grid $pin_top]"
    write_cell moivo_int
    return $pins
}
