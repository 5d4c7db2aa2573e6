# Pad driver layout

# The switch driver sets its own cell, sizes and devices and then runs this script.
# Devices: instance, type, w, l, column and drain net. Every drain is the
# contact toward its spine, on the right, and every source runs to the rail
# beside its row.
if {![info exists cell]} {
    set cell pad_driver
    set widest_p 4
    set top_p 10.4
    set devices {
        {XM2 sg13_hv_nmos 0.6 1 1 on}
        {XM4 sg13_hv_nmos 0.6 0.45 2 off}
        {XM6 sg13_hv_nmos 2 0.45 3 enb}
        {XM8 sg13_hv_nmos 2 0.45 4 en}
        {XM1 sg13_hv_pmos 1.2 1 1 on}
        {XM3 sg13_hv_pmos 1.2 0.4 2 off}
        {XM5 sg13_hv_pmos 4 0.4 3 enb}
        {XM7 sg13_hv_pmos 4 0.4 4 en}
    }
    set gate_columns {{XM2 XM1 in 2} {XM4 XM3 on 1} {XM6 XM5 on 1} {XM8 XM7 off 2}}
}

# Kit PCell geometry, in um
set contact_offset 0.19
set centre_shift 0.095
set gate_contact 0.22
set narrow 0.5

# Pitches and spacings, in um
set wire 0.3
set stub 0.2
set via 0.2
set rail_height 0.8
set well_surround 0.7

# One column for each inverter, and a spine for each output to its right
array set column {1 0 2 2.305 3 4.335 4 6.365}
array set spine {on 1.29 off 3.32 enb 5.35 en 7.38}

# Heights: vss rail, NMOS contact track, NMOS diffusion bottom, gate tracks,
# PMOS diffusion top, PMOS contact track and vs rail
set rail_vss 0
set track_n 1.4
set bottom_n 2.0
array set level {1 4.9 2 5.5}
set track_p [expr {$top_p + 0.6}]
set rail_vs [expr {$track_p + 0.6}]

set ports {in en enb vs vss}

# Delay cap over the first columns, its top plate on the on spine through
# TopMetal1 and an m5 island above the plate
set cap_size 4.5
set cap_plate_surround 0.6
set cap_left -1.0
set cap_bottom 0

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

# Place one device with its gate pad toward the middle of the cell. The kit
# centres the cell on its bounding box, 0.095 um off the diffusion toward the pad.
# Only a wide drain gets the kit's via, because a via on a source leaves too
# small an m2 island (M2.d). The kit's source is the right contact.
proc place {instance type w length x y side} {
    global cell device centre_shift narrow
    set vias [expr {$w < $narrow ? 0 : 100}]
    set topc [expr {$side eq "top"}]
    set def [magic::gencell_makecell sg13g2::$type w $w l $length nf 1 m 1 \
        topc $topc botc [expr {1 - $topc}] viadrn 0 viasrc $vias]
    load $cell
    set origin_y [expr {$topc ? $y + $centre_shift : $y - $centre_shift}]
    getcell $def child 0 0 parent [snap $x]um [snap $origin_y]um
    identify $instance
    set device($instance) [dict create x $x y $y w $w l $length side $side vias $vias]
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

# Place the NMOS row on one bottom line and the PMOS row on one top line
puts "$cell: placing the inverters"
foreach entry $devices {
    lassign $entry instance type w length name
    set x $column($name)
    if {[string match *nmos $type]} {
        place $instance $type $w $length $x [expr {$bottom_n + $w / 2.0}] top
    } else {
        place $instance $type $w $length $x [expr {$top_p - $w / 2.0}] bottom
    }
}

# Take the drains to the contact tracks and the sources to the rails
puts "$cell: drawing contacts, gates and spines"
foreach entry $devices {
    lassign $entry instance type w length name drain_net
    if {[string match *nmos $type]} {
        set track_y $track_n
        set rail_y [expr {$rail_vss + $rail_height - 0.1}]
    } else {
        set track_y $track_p
        set rail_y [expr {$rail_vs + 0.1}]
    }
    join_track $track_y $drain_net [contact_to $instance 1 $track_y]
    contact_to_rail $instance 0 $rail_y
}

# Join the gates, with the input taken out to the left
foreach entry $gate_columns {
    lassign $entry lower upper net index
    join_track $level($index) $net [gate_column $lower $upper $level($index)]
}
join_track $level(2) in [expr {$column(1) - 1.2}]

# Draw the m4 spines from the NMOS track to the PMOS track
foreach net {on off enb en} {
    set x $spine($net)
    set stops [list $track_n $track_p]
    if {$net in {on off}} {
        lappend stops $level([expr {$net eq "on" ? 1 : 2}])
    }
    foreach stop $stops {
        square via3 $x $stop $via
        join_track $stop $net $x
    }
    rect m4 [expr {$x - $wire / 2}] [expr {$track_n - $wire / 2}] [expr {$x + $wire / 2}] [expr {$track_p + $wire / 2}]
}

# Draw every track segment in m3
foreach key [array names segments] {
    lassign $key track_y net
    set xs [lsort -real $segments($key)]
    rect m3 [expr {[lindex $xs 0] - $wire / 2}] [expr {$track_y - $wire / 2}] \
        [expr {[lindex $xs end] + $wire / 2}] [expr {$track_y + $wire / 2}]
}
set label_at(in) [list [expr {$column(1) - 0.9}] $level(2) m3]
set label_at(enb) [list $spine(enb) [expr {$level(1) - 0.6}] m4]
set label_at(en) [list $spine(en) [expr {$level(1) - 0.6}] m4]

# Place the cap and take its top plate to the on spine
puts "$cell: placing the cap"
set plate [expr {$cap_size + 2 * $cap_plate_surround}]
set cap_x [expr {$cap_left + $plate / 2}]
set cap_y [expr {$cap_bottom + $plate / 2}]
set def [magic::gencell_makecell sg13g2::cap_cmim w $cap_size l $cap_size]
load $cell
getcell $def child 0 0 parent [snap $cap_x]um [snap $cap_y]um
identify XCDELAY
set island_bottom [expr {$cap_bottom + $plate + 1.2}]
set island_x1 [expr {$spine(on) - 0.82}]
set island_x2 [expr {$spine(on) + 0.82}]
rect m6 $island_x1 [expr {$cap_y + $cap_size / 2 - 1.0}] $island_x2 [expr {$island_bottom + 2.2}]
rect m5 $island_x1 $island_bottom $island_x2 [expr {$island_bottom + 2.2}]
square via4 $spine(on) [expr {$island_bottom + 0.3}] $via
square via5 $spine(on) [expr {$island_bottom + 1.38}] 0.62

# Drop the bottom plate onto the vss rail at both ends of the plate
set rail_middle [expr {$rail_vss + $rail_height / 2}]
foreach x [list [expr {$cap_left + 0.3}] [expr {$cap_left + $plate - 0.3}]] {
    square via1 $x $rail_middle $via
    foreach layer {m2 m3 m4} {
        square $layer $x $rail_middle 0.4
    }
    square via2 $x $rail_middle $via
    square via3 $x $rail_middle $via
    square via4 $x $rail_middle $via
}

# Draw the rails, the taps and the n-well
puts "$cell: drawing rails, taps and the well"
set left [expr {$cap_left - 0.2}]
set right [expr {$spine(en) + 0.8}]
set rail_top [expr {$rail_vs + $rail_height}]
rect m1 $left $rail_vss $right [expr {$rail_vss + $rail_height}]
tap hvpsd hvpsc [expr {$left + 0.3}] [expr {$right - 0.3}] [expr {$rail_vss + 0.22}]
rect m1 $left $rail_vs $right $rail_top
tap hvnsd hvnsc [expr {$left + 0.8}] [expr {$right - 0.8}] [expr {$rail_top - 0.22}]
rect nwell $left [expr {$top_p - $widest_p - $well_surround}] $right [expr {$rail_top + $well_surround}]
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
