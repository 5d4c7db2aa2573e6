# HV inverter layout

# The other gates of the switch network set their own cell, devices, gates,
# spines and ports and then run this script. Each column holds one NMOS below
# and one PMOS above, their gates joined. Devices: instance, type, w, l, column
# and the nets of the left and right contacts. A contact on vs or vss runs to
# its rail and every other one to the contact track of its row. Gates: column,
# net and gate track. Spines: net, the column to their left and the gate
# tracks they stop at besides both contact tracks.
if {![info exists cell]} {
    set cell sw_inv
    set devices {
        {XMN sg13_hv_nmos 0.6 0.45 1 vss y}
        {XMP sg13_hv_pmos 1.2 0.4 1 vs y}
    }
    set gates {{1 a 1}}
    set spines {{y 1 {}}}
    set ports {a y vs vss}
}

# Kit PCell geometry, in um
set contact_offset 0.19
set centre_shift 0.095
set gate_contact 0.22

# Pitches and spacings, in um
set wire 0.3
set space 0.3
set stub 0.2
set via 0.2
set rail_height 0.8
set well_surround 0.7
set column_pitch 2.03
set spine_offset 1.29
set input_reach 0.6

# Heights: vss rail, NMOS contact track and NMOS diffusion bottom. The gate
# tracks keep 0.9 um from the widest device of each row, and the PMOS contact
# track and the vs rail follow above the PMOS row.
set widest(nmos) 0
set widest(pmos) 0
foreach entry $devices {
    lassign $entry instance type w
    set kind [string range $type end-3 end]
    set widest($kind) [expr {max($widest($kind), $w)}]
}
set tracks 1
set columns 1
foreach entry $gates {
    lassign $entry name net index
    set tracks [expr {max($tracks, $index)}]
    set columns [expr {max($columns, $name)}]
}
set rail_vss 0
set track_n 1.4
set bottom_n 2.0
for {set index 1} {$index <= $tracks} {incr index} {
    set level($index) [expr {$bottom_n + $widest(nmos) + 0.9 + 0.6 * ($index - 1)}]
}
set top_p [expr {$level($tracks) + 0.9 + $widest(pmos)}]
set track_p [expr {$top_p + 0.6}]
set rail_vs [expr {$track_p + 0.6}]

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pitch {length} {
    global contact_offset
    return [expr {$length + 2 * $contact_offset}]
}

proc on_rail {net} {
    return [expr {$net in {vs vss}}]
}

# Place one device with its gate pad toward the middle of the cell. The kit
# centres the cell on its bounding box, 0.095 um off the diffusion toward the pad.
# A contact gets the kit's via only if it goes to a track, because a via on a
# rail contact leaves too small an m2 island (M2.d). The kit's drain is the
# left contact.
proc place {instance type w length x y side left_net right_net} {
    global cell device centre_shift
    set topc [expr {$side eq "top"}]
    set def [magic::gencell_makecell sg13g2::$type w $w l $length nf 1 m 1 \
        topc $topc botc [expr {1 - $topc}] \
        viadrn [expr {[on_rail $left_net] ? 0 : 100}] viasrc [expr {[on_rail $right_net] ? 0 : 100}]]
    load $cell
    set origin_y [expr {$topc ? $y + $centre_shift : $y - $centre_shift}]
    getcell $def child 0 0 parent [snap $x]um [snap $origin_y]um
    identify $instance
    set device($instance) [dict create x $x y $y w $w l $length side $side]
}

proc contact_x {instance index} {
    global device
    dict with device($instance) {}
    return [expr {$x + ($index - 0.5) * [pitch $l]}]
}

proc pad_y {instance} {
    global device gate_contact
    dict with device($instance) {}
    set offset [expr {$w / 2.0 + $gate_contact}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

# Take a contact out on the side away from the gate pad to a track
proc contact_to {instance index track_y} {
    global device via stub wire
    dict with device($instance) {}
    set contact [contact_x $instance $index]
    set sign [expr {$track_y > $y ? 1 : -1}]
    rect m2 [expr {$contact - $stub / 2}] $y [expr {$contact + $stub / 2}] [expr {$track_y + $sign * $wire / 2}]
    square via2 $contact $track_y $via
    return $contact
}

proc contact_to_rail {instance index rail_y} {
    global device wire
    dict with device($instance) {}
    set contact [contact_x $instance $index]
    rect m1 [expr {$contact - $wire / 2}] $y [expr {$contact + $wire / 2}] $rail_y
}

# Join the gates of one column in m2 and take them to a track
proc gate_column {lower upper track_y} {
    global device via stub
    set x [dict get $device($lower) x]
    rect m2 [expr {$x - $stub / 2}] [pad_y $lower] [expr {$x + $stub / 2}] [pad_y $upper]
    square via2 $x $track_y $via
    return $x
}

proc join_track {track_y net x} {
    global segments
    lappend segments([list $track_y $net]) $x
}

proc tap {diffusion contact x1 x2 tap_y} {
    rect $diffusion $x1 [expr {$tap_y - 0.18}] $x2 [expr {$tap_y + 0.18}]
    rect $contact [expr {$x1 + 0.1}] [expr {$tap_y - 0.08}] [expr {$x2 - 0.1}] [expr {$tap_y + 0.08}]
}

# Start from an empty folder of its own
set out build/layout/$cell
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.ext] {
    file delete $old
}
cellname rename (UNNAMED) $cell
box values 0 0 0 0
array set segments {}
array set label_at {}

# Place the NMOS row on one bottom line and the PMOS row on one top line
puts "$cell: placing the devices"
foreach entry $devices {
    lassign $entry instance type w length name left_net right_net
    set column($name) [expr {($name - 1) * $column_pitch}]
    if {[string match *nmos $type]} {
        place $instance $type $w $length $column($name) [expr {$bottom_n + $w / 2.0}] top $left_net $right_net
        set lower($name) $instance
    } else {
        place $instance $type $w $length $column($name) [expr {$top_p - $w / 2.0}] bottom $left_net $right_net
        set upper($name) $instance
    }
}

# Take the contacts to the tracks and the rails
puts "$cell: drawing contacts, gates and spines"
foreach entry $devices {
    lassign $entry instance type w length name left_net right_net
    if {[string match *nmos $type]} {
        set track_y $track_n
        set rail_y [expr {$rail_vss + $rail_height - 0.1}]
    } else {
        set track_y $track_p
        set rail_y [expr {$rail_vs + 0.1}]
    }
    foreach index {0 1} net [list $left_net $right_net] {
        if {[on_rail $net]} {
            contact_to_rail $instance $index $rail_y
        } else {
            join_track $track_y $net [contact_to $instance $index $track_y]
        }
    }
}

# Draw the m4 spines from the NMOS track to the PMOS track
foreach entry $spines {
    lassign $entry net name stops
    set x [expr {$column($name) + $spine_offset}]
    set heights [list $track_n $track_p]
    foreach index $stops {
        lappend heights $level($index)
    }
    foreach stop $heights {
        square via3 $x $stop $via
        join_track $stop $net $x
    }
    rect m4 [expr {$x - $wire / 2}] [expr {$track_n - $wire / 2}] [expr {$x + $wire / 2}] [expr {$track_p + $wire / 2}]
    set label_at($net) [list $x [expr {($track_n + $track_p) / 2}] m4]
}

# Join the gates, each input reaching left of its first column for its label
foreach entry $gates {
    lassign $entry name net index
    set x [gate_column $lower($name) $upper($name) $level($index)]
    join_track $level($index) $net $x
    if {$net in $ports && ![info exists label_at($net)]} {
        set label_at($net) [list [expr {$x - $input_reach}] $level($index) m3]
        join_track $level($index) $net [expr {$x - $input_reach}]
    }
}

# Check that no two nets share a stretch of track, then draw each segment in m3
foreach key [array names segments] {
    lassign $key track_y net
    set xs [lsort -real $segments($key)]
    lappend spans($track_y) [list [lindex $xs 0] [lindex $xs end] $net]
}
foreach track_y [array names spans] {
    set previous {}
    foreach span [lsort -real -index 0 $spans($track_y)] {
        lassign $span from to net
        if {$previous ne "" && $from - [lindex $previous 1] < $wire + $space} {
            error "$cell: $net and [lindex $previous 2] are too close on the track at $track_y um"
        }
        rect m3 [expr {$from - $wire / 2}] [expr {$track_y - $wire / 2}] [expr {$to + $wire / 2}] [expr {$track_y + $wire / 2}]
        set previous $span
    }
}

# Draw the rails, the taps and the n-well
puts "$cell: drawing rails, taps and the well"
set left [expr {$column(1) - 1.2}]
set right [expr {$column($columns) + $spine_offset + 0.8}]
set rail_top [expr {$rail_vs + $rail_height}]
set rail_middle [expr {$rail_vss + $rail_height / 2}]
rect m1 $left $rail_vss $right [expr {$rail_vss + $rail_height}]
tap hvpsd hvpsc [expr {$left + 0.3}] [expr {$right - 0.3}] [expr {$rail_vss + 0.22}]
rect m1 $left $rail_vs $right $rail_top
tap hvnsd hvnsc [expr {$left + 0.8}] [expr {$right - 0.8}] [expr {$rail_top - 0.22}]
rect nwell $left [expr {$top_p - $widest(pmos) - $well_surround}] $right [expr {$rail_top + $well_surround}]
set label_at(vss) [list [expr {$right - 0.5}] $rail_middle m1]
set label_at(vs) [list [expr {$right - 0.5}] [expr {$rail_vs + $rail_height / 2}] m1]

# Label the ports in the order of the schematic
set index 1
foreach net $ports {
    lassign $label_at($net) label_x label_y layer
    box values [snap $label_x]um [snap $label_y]um [snap $label_x]um [snap $label_y]um
    label $net c $layer
    select area label
    port make $index
    select clear
    incr index
}

# Write the cell
select top cell
set bounds [box values]
puts [format "$cell: %.2f x %.2f um" [expr {[lindex $bounds 2] - [lindex $bounds 0]}] \
    [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
writeall force
gds write ../$cell.gds
puts "$cell: wrote build/layout/$cell.gds"
quit -noprompt
