# moivo_int: the integrator segments of both ranges and their tail gate switches
#
# Each integrator of each range is a column of rows, one segment above the other: tail rows, pair
# rows, mirror rows. Every device has its gate contact at the bottom (topc 0), so gates leave on
# Metal2 stubs down to the Metal3 tracks under their row and sources and drains leave on stubs up
# to the tracks over it. No two rows share a channel, so stubs of different nets never meet.
# Tracks of shared nets end on a Metal2 trunk right of the column, tracks of the segment's own nets
# on a Metal2 link left of it. The trunks rise into a header of Metal3 rails that joins the columns,
# and the ports leave on Metal3 pins at the top edge.

# Device outlines for the generator with topc 0, nf 1 and the gate contact 0.45 um from the gate.
# At the kit's 0.22 um the gate contact's Metal1 and Via1 come too close to the drain's on the
# narrow and the short devices (M1.b, V1.b).
# kind w l -> width height drain_x source_x contact_y (gate contact centred at y 0.15)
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

set int_pitch 0.6
set int_wire 0.32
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

# Row description: {kind well tie devices}, each device {name kind w l drain gate source}.
# Returns the tracks {net y} and the right edge of the row.
proc int_row {x0 y row} {
    global int_outline int_pitch int_gap
    lassign $row kind well tie devices

    # channels
    set lower {}
    set upper {}
    foreach device $devices {
        lassign $device name type w l drain gate source
        set lower [int_add $lower $gate]
        set upper [int_add $upper $drain]
        set upper [int_add $upper $source]
    }
    set upper [int_add $upper $tie]
    set tracks {}
    set lower_y {}
    foreach net $lower {
        set track [expr {$y + $int_pitch / 2.0 + [dict size $lower_y] * $int_pitch}]
        dict set lower_y $net $track
        lappend tracks $net $track
    }
    set device_y [int_grid [expr {$y + [llength $lower] * $int_pitch + 0.15}]]

    # devices
    set x $x0
    set height 0
    set contacts {}
    foreach device $devices {
        lassign $device name type w l drain gate source
        lassign [dict get $int_outline [list $type $w $l]] width tall drain_x source_x contact_y
        set x [int_grid $x]
        device [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}] $name $x $device_y \
            w $w l $l nf 1 topc 0 botc 1 gate_to_polycont 0.45
        set height [expr {max($height, $tall)}]
        set gate_x [expr {$x + ($drain_x + $source_x) / 2.0}]
        int_vline $gate_x [dict get $lower_y $gate] [expr {$device_y + 0.15}] 0.2
        int_rect m1 [expr {$gate_x - 0.15}] [expr {$device_y - 0.1}] [expr {$gate_x + 0.15}] [expr {$device_y + 0.25}]
        int_via via2 $gate_x [dict get $lower_y $gate]
        lappend contacts [list [expr {$x + $drain_x}] [expr {$device_y + $contact_y}] $drain 0.2]
        lappend contacts [list [expr {$x + $source_x}] [expr {$device_y + $contact_y}] $source 0.2]
        set x [expr {$x + $width + $int_gap}]
    }

    # well tie strip over the devices
    set tie_y [expr {$device_y + $height + 0.35}]
    set tie_x [expr {$x + 0.3}]
    if {$kind eq "p"} {
        int_rect nsd $x0 $tie_y [expr {$tie_x + 0.4}] [expr {$tie_y + 0.8}]
        int_rect nsc [expr {$x0 + 0.2}] [expr {$tie_y + 0.2}] [expr {$tie_x + 0.2}] [expr {$tie_y + 0.6}]
        int_rect nwell [expr {$x0 - 0.4}] [expr {$device_y + 0.24}] [expr {$tie_x + 0.8}] [expr {$tie_y + 1.2}]
    } else {
        int_rect psd $x0 $tie_y [expr {$tie_x + 0.4}] [expr {$tie_y + 0.8}]
        int_rect psc [expr {$x0 + 0.2}] [expr {$tie_y + 0.2}] [expr {$tie_x + 0.2}] [expr {$tie_y + 0.6}]
    }
    int_rect m1 $x0 $tie_y [expr {$tie_x + 0.4}] [expr {$tie_y + 0.8}]
    int_via via1 $tie_x [expr {$tie_y + 0.4}]
    lappend contacts [list $tie_x [expr {$tie_y + 0.4}] $tie 0.32]

    # sources and drains up to their tracks
    set upper_y {}
    foreach net $upper {
        set track [expr {$tie_y + 1.25 + [dict size $upper_y] * $int_pitch}]
        dict set upper_y $net $track
        lappend tracks $net $track
    }
    # The narrow devices' contacts carry too little Metal1 (M1.d), so each gets a patch upwards.
    foreach contact $contacts {
        lassign $contact cx cy net width
        if {$width < 0.3} {
            int_rect m1 [expr {$cx - 0.15}] [expr {$cy - 0.1}] [expr {$cx + 0.15}] [expr {$cy + 0.25}]
        }
        int_vline $cx $cy [dict get $upper_y $net] $width
        int_via via2 $cx [dict get $upper_y $net]
    }

    set top [expr {$tie_y + 1.25 + ([llength $upper] - 1) * $int_pitch + $int_pitch / 2.0}]
    return [list $tracks [expr {$tie_x + 0.8}] $top]
}

# Common centroid with dummies: one unit (dummy A B dummy) has one finger each, because the
# minimum width leaves nothing to split. Two units are dummy A B B A dummy, four are two such rows.
proc int_pattern {weight} {
    switch $weight {
        1 {return {{d a b d}}}
        2 {return {{d a b b a d}}}
        4 {return {{d a b b a d} {d a b b a d}}}
    }
}

# rows of one segment and its switches, bottom up
proc int_segment_rows {range integrator bit weight} {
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
    set rows {}

    # tails, four fingers a row, the switch PMOS devices in the first
    set devices {}
    lappend devices [list xtp$tag p 0.6 0.13 $out $off $node]
    if {$integrator == 1} {
        lappend devices [list xgp$tag p 0.3 1 $g $off $bias]
        lappend devices [list xup$tag p 0.3 1 $g $on VDD]
    }
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend devices [list xm5${tag}_$finger p $tail_w 20 $tail $g VDD]
        if {$finger % 4 == 3 || $finger == $fingers - 1} {
            lappend rows [list p VDD VDD $devices]
            set devices {}
        }
    }

    # pair, in its own well on the common source
    set index 0
    foreach line [int_pattern $weight] {
        set devices {}
        foreach role $line {
            set nets [dict get [dict create d [list $tail $tail $tail] a [list $mirror $inp $tail] \
                b [list $out $inn $tail]] $role]
            lappend devices [list xp${tag}_$index {*}$pair {*}$nets]
            incr index
        }
        lappend rows [list p $tail $tail $devices]
    }

    # mirror, the switch NMOS devices in the first row
    set index 0
    set first 1
    foreach line [int_pattern $weight] {
        set devices {}
        foreach role $line {
            set nets [dict get [dict create d {VSS VSS VSS} a [list $mirror $mirror VSS] \
                b [list $out $mirror VSS]] $role]
            lappend devices [list xn${tag}_$index n 0.15 $mirror_l {*}$nets]
            incr index
        }
        if {$first} {
            lappend devices [list xtn$tag n 0.3 0.13 $out $on $node]
            lappend devices [list xhold$tag n 0.3 0.5 $out $off VREF]
            lappend devices [list xholdt$tag n 0.3 0.5 $tail $off VREF]
            if {$integrator == 1} {
                lappend devices [list xgn$tag n 0.3 1 $g $on $bias]
            }
            set first 0
        }
        lappend rows [list n "" VSS $devices]
    }
    return $rows
}

# One integrator of one range: links at x0, the rows, then the trunks. Returns the trunk x of
# each shared net, the column's top and its right edge.
proc int_column {range integrator x0 trunk_nets {segments {0 1 1 1 2 2 3 4}}} {
    global int_wire
    set link_width 2.6
    set rows_x [expr {$x0 + $link_width + 0.8}]
    set y 0.0
    set tracks {}
    set right $rows_x
    set spans {}
    foreach {bit weight} $segments {
        set start [llength $tracks]
        foreach row [int_segment_rows $range $integrator $bit $weight] {
            lassign [int_row $rows_x $y $row] row_tracks row_right y
            set right [expr {max($right, $row_right)}]
            foreach {net track} $row_tracks {
                lappend tracks $net $track
            }
        }
        lappend spans $start [llength $tracks]
    }

    # trunks right of the rows
    set trunk_x {}
    set x [expr {$right + 1.0}]
    foreach net $trunk_nets {
        dict set trunk_x $net $x
        set x [expr {$x + 0.8}]
    }

    # links, one slot for each net of a segment
    set link_x {}
    foreach {start end} $spans {
        set slot 0
        set low {}
        set high {}
        foreach {net track} [lrange $tracks $start [expr {$end - 1}]] {
            if {[dict exists $trunk_x $net]} {
                continue
            }
            if {![dict exists $link_x $net]} {
                dict set link_x $net [expr {$x0 + $link_width - 0.4 - $slot * 0.8}]
                incr slot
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
    return [list $trunk_x $y [expr {$x - 0.8 + 1.0}]]
}

proc moivo_int {} {
    load moivo_int -force
    set ports {X LP BP VREF pb_a pb_b ON_A0 ON_A1 ON_A2 ON_A3 OFF_A0 OFF_A1 OFF_A2 OFF_A3
        ON_B0 ON_B1 ON_B2 ON_B3 OFF_B0 OFF_B1 OFF_B2 OFF_B3 VDD VSS}

    # columns side by side
    set x 0.0
    set top 0.0
    set trunks {}
    foreach {range integrator} {A 1 A 2 B 1 B 2} {
        set r [string tolower $range]
        set nets {X LP BP VREF VDD VSS}
        if {$integrator == 1} {
            lappend nets pb_$r
        }
        foreach bit {0 1 2 3} {
            lappend nets ON_$range$bit OFF_$range$bit g$r$bit
        }
        lassign [int_column $range $integrator $x $nets] trunk_x column_top x
        set top [expr {max($top, $column_top)}]
        dict for {net trunk} $trunk_x {
            dict lappend trunks $net $trunk
        }
        set x [expr {$x + 1.0}]
    }
    set width $x

    # header rails join the trunks of each net, the first trunk of a port rises to its pin
    set rail [expr {$top + 1.0}]
    set pin_top [expr {$top + 1.0 + [dict size $trunks] * 0.6 + 1.0}]
    set pins {}
    dict for {net xs} $trunks {
        set first [lindex $xs 0]
        set last [lindex $xs end]
        if {[llength $xs] > 1} {
            int_hline $rail $first $last
        }
        foreach trunk $xs {
            set end [expr {$net in $ports && $trunk == $first ? $pin_top - 0.25 : $rail}]
            int_vline $trunk 0.0 $end
            if {[llength $xs] > 1} {
                int_via via2 $trunk $rail
            }
        }
        if {$net in $ports} {
            int_via via2 $first [expr {$pin_top - 0.25}]
            set box [list m3 [int_grid [expr {$first - 0.25}]] [int_grid [expr {$pin_top - 0.5}]] \
                [int_grid [expr {$first + 0.25}]] [int_grid $pin_top]]
            pin $net {*}$box
            dict set pins $net $box
        }
        set rail [expr {$rail + 0.6}]
    }

    puts "moivo_int bounding box: 0 0 [int_grid $width] [int_grid $pin_top]"
    write_cell moivo_int
    return $pins
}
