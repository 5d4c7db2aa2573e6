# HV inverter layout

source layout/draw.tcl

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

# Pitches and spacings, in um
set space 0.3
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

proc on_rail {net} {
    return [expr {$net in {vs vss}}]
}

# Place one device with its gate pad toward the middle of the cell. A contact
# gets the kit's via only if it goes to a track, because a via on a rail contact
# leaves too small an m2 island (M2.d). The kit's drain is the left contact.
proc place {instance type w length x y side left_net right_net} {
    set topc [expr {$side eq "top"}]
    set def [magic::gencell_makecell sg13g2::$type w $w l $length nf 1 m 1 \
        topc $topc botc [expr {1 - $topc}] \
        viadrn [expr {[on_rail $left_net] ? 0 : 100}] viasrc [expr {[on_rail $right_net] ? 0 : 100}]]
    place_device $def $instance $x $y $w $length 1 $side
}

start_cell $cell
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
    draw_spine $net $x $heights $track_n $track_p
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

# Check that no two nets share a stretch of track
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
        set previous $span
    }
}
draw_tracks

# Draw the rails, the taps and the n-well
puts "$cell: drawing rails, taps and the well"
set left [expr {$column(1) - 1.2}]
set right [expr {$column($columns) + $spine_offset + 0.8}]
supply_rails $left $right [expr {$top_p - $widest(pmos) - $well_surround}]
set label_at(vss) [list [expr {$right - 0.5}] [expr {$rail_vss + $rail_height / 2}] m1]
set label_at(vs) [list [expr {$right - 0.5}] [expr {$rail_vs + $rail_height / 2}] m1]

# Label the ports and write the cell
label_ports $ports label_at
write_cell $cell
quit -noprompt
