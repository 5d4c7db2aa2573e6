# Level shifter layout

source layout/draw.tcl

# The low-output variant sets its own cell name and then runs this script
if {![info exists cell]} {
    set cell level_shifter
}

# Pitches and spacings, in um
set narrow 0.5
set rail_height 0.8
set well_surround 0.7

# Columns, mirrored about x = 0: the input inverter (a), the input pair (b, e),
# the latch (c, d) and the output inverter (f). The input inverter sits far out,
# because its vdd_logic well must keep 1.8 um from the vs well (NW.b1).
array set column {a -9.22 b -4.22 c -1.24 d 1.24 e 4.22 f 6.925}
array set spine {inb -8.315 qb -2.48 q 2.48 out 7.99}

# Heights: vss rail, NMOS contact track, NMOS diffusion bottom, gate tracks,
# PMOS diffusion top, PMOS contact track and vs rail
set rail_vss 0
set track_n 1.4
set bottom_n 2.0
array set level {1 4.9 2 5.5 3 6.1 4 6.7}
set top_p 8.75
set widest_p 1.2
set track_p 9.35
set rail_vs 9.95

# Devices: instance, type, w, l, column, drain contact (0 left, 1 right) and
# drain net. The latch drains sit on the contacts toward the input pair, and every
# source runs to the rail beside its row.
set devices {
    {XM8 sg13_lv_nmos 0.5 0.13 a 1 inb}
    {XM1 sg13_hv_nmos 2 0.45 b 1 qb}
    {XM10 sg13_hv_nmos 0.6 1 c 0 qb}
    {XM11 sg13_hv_nmos 0.6 1 d 1 q}
    {XM2 sg13_hv_nmos 2 0.45 e 0 q}
    {XM6 sg13_hv_nmos 0.6 0.45 f 1 out}
    {XM9 sg13_lv_pmos 1 0.13 a 1 inb}
    {XM3 sg13_hv_pmos 0.3 1 c 0 qb}
    {XM4 sg13_hv_pmos 0.3 1 d 1 q}
    {XM7 sg13_hv_pmos 1.2 0.4 f 1 out}
}

# The weak pull-up sets the power-up state: on q for an output high, on qb for low
if {$cell eq "level_shifter"} {
    lappend devices {XM5 sg13_hv_pmos 0.3 2 e 0 q}
    set pullup_x [expr {$column(e) + 1.2}]
} else {
    lappend devices {XM5 sg13_hv_pmos 0.3 2 b 1 qb}
    set pullup_x [expr {$column(b) - 1.2}]
}

# Gates joined across the rows in m2, and gates taken to a track
set gate_columns {{XM8 XM9} {XM10 XM3} {XM11 XM4} {XM6 XM7}}
set gate_tracks {
    {XM8 in 1} {XM1 in 1} {XM10 q 1} {XM11 qb 3} {XM6 qb 3}
    {XM2 inb 2} {XM5 ibias 4}
}

# Spines: the levels each joins besides both contact tracks. The q and qb
# tracks keep a level apart, and the inb line crosses the latch in m5, to keep
# the coupling between the two sides of the latch small.
set spine_levels {inb {} qb 3 q 1 out {}}
set bridge_y 7.5
set bridge_end [expr {$column(e) - 0.7}]
set ports {in vdd_logic vs vss ibias out}

# Place one device with its gate pad toward the middle of the cell. Only a wide
# thick-oxide drain gets the kit's via, because a via on a source leaves too
# small an m2 island (M2.d) and one on a thin-oxide device sits too close to its
# gate pad (M2.b). The kit's drain is the left contact.
proc place {instance type w length x y side drain} {
    global device narrow
    set vias [expr {$w < $narrow || [string match *_lv_* $type] ? 0 : 100}]
    set topc [expr {$side eq "top"}]
    set def [magic::gencell_makecell sg13g2::$type w $w l $length nf 1 m 1 \
        topc $topc botc [expr {1 - $topc}] \
        viadrn [expr {$drain == 0 ? $vias : 0}] viasrc [expr {$drain == 1 ? $vias : 0}]]
    place_device $def $instance $x $y $w $length 1 $side
    dict set device($instance) vias $vias
}

# Take a drain out on the side away from the gate pad to a track, through the
# kit's via on a wide device and through an m1 tail and via1 on a narrow one,
# whose short m2 is drawn wider to meet the minimum area (M2.d)
proc drain_to {instance index track_y} {
    global device via wire
    dict with device($instance) {}
    if {$vias} {
        return [contact_to $instance $index $track_y]
    }
    set contact [contact_x $instance $index]
    set sign [expr {$track_y > $y ? 1 : -1}]
    set from [expr {$y + $sign * ($w / 2.0 + 0.25)}]
    rect m1 [expr {$contact - $wire / 2}] $y [expr {$contact + $wire / 2}] [expr {$from + $sign * ($via / 2 + 0.05)}]
    square via1 $contact $from $via
    set from [expr {$from - $sign * ($via / 2 + 0.05)}]
    rect m2 [expr {$contact - $wire / 2}] $from [expr {$contact + $wire / 2}] [expr {$track_y + $sign * $wire / 2}]
    square via2 $contact $track_y $via
    return $contact
}

start_cell $cell
array set segments {}

# Place the NMOS row on one bottom line and the PMOS row on one top line
puts "$cell: placing the devices"
foreach entry $devices {
    lassign $entry instance type w length name drain
    set x $column($name)
    if {[string match *nmos $type]} {
        place $instance $type $w $length $x [expr {$bottom_n + $w / 2.0}] top $drain
    } else {
        place $instance $type $w $length $x [expr {$top_p - $w / 2.0}] bottom $drain
    }
}

# Take the drains to the contact tracks and the sources to the rails
puts "$cell: drawing contacts, gates and spines"
set rail_top_vss [expr {$rail_vss + $rail_height - 0.1}]
set rail_bottom_vs [expr {$rail_vs + 0.1}]
foreach entry $devices {
    lassign $entry instance type w length name drain drain_net
    if {[string match *nmos $type]} {
        set track_y $track_n
        set rail_y $rail_top_vss
    } else {
        set track_y $track_p
        set rail_y $rail_bottom_vs
    }
    join_track $track_y $drain_net [drain_to $instance $drain $track_y]
    contact_to_rail $instance [expr {1 - $drain}] $rail_y
}

# Join the gates
foreach pair $gate_columns {
    gate_join {*}$pair
}
foreach entry $gate_tracks {
    lassign $entry instance net index
    join_track $level($index) $net [gate_to $instance $level($index)]
}
join_track $level(4) ibias $pullup_x

# Draw the m4 spines from the NMOS track to the PMOS track
foreach {net levels} $spine_levels {
    set x $spine($net)
    set stops [list $track_n $track_p]
    foreach index $levels {
        lappend stops $level($index)
    }
    draw_spine $net $x $stops $track_n $track_p
}

# Carry inb from its spine to the gate of XM2
join_track $level(2) inb $bridge_end
square via3 $bridge_end $level(2) $via
rect m4 [expr {$bridge_end - $wire / 2}] [expr {$level(2) - $wire / 2}] [expr {$bridge_end + $wire / 2}] [expr {$bridge_y + $wire / 2}]
foreach x [list $spine(inb) $bridge_end] {
    square via4 $x $bridge_y $via
}
rect m5 [expr {$spine(inb) - $wire / 2}] [expr {$bridge_y - $wire / 2}] [expr {$bridge_end + $wire / 2}] [expr {$bridge_y + $wire / 2}]

# Draw the tracks, labelling in and ibias in the middle of theirs
draw_tracks
foreach key [array names segments] {
    lassign $key track_y net
    if {$net in {in ibias}} {
        set xs [lsort -real $segments($key)]
        set label_at($net) [list [expr {([lindex $xs 0] + [lindex $xs end]) / 2}] $track_y m3]
    }
}
set label_at(out) [list $spine(out) [expr {($track_n + $track_p) / 2}] m4]

# Draw the rails with their taps. The vss tap stops short of the input inverter, whose
# thin-oxide devices must keep out of the thick-oxide marker around a tap.
puts "$cell: drawing rails, taps and wells"
set left [expr {$column(a) - 1.2}]
set right [expr {$spine(out) + 0.8}]
set well_split [expr {$column(a) + 1.0}]
set vs_well_left [expr {$well_split + 1.9}]
rect m1 $left $rail_vss $right [expr {$rail_vss + $rail_height}]
tap hvpsd hvpsc [expr {$column(b) - 1.5}] [expr {$right - 0.3}] [expr {$rail_vss + 0.22}]
set rail_top [expr {$rail_vs + $rail_height}]
rect m1 [expr {$vs_well_left + 0.5}] $rail_vs $right $rail_top
tap hvnsd hvnsc [expr {$vs_well_left + 0.8}] [expr {$right - 0.5}] [expr {$rail_top - 0.22}]
rect m1 $left $rail_vs [expr {$well_split - 0.5}] $rail_top
tap nsd nsc [expr {$left + 0.3}] [expr {$well_split - 0.5}] [expr {$rail_top - 0.22}]
set label_at(vss) [list [expr {$left + 0.5}] [expr {$rail_vss + $rail_height / 2}] m1]
set label_at(vs) [list [expr {$right - 0.5}] [expr {$rail_vs + $rail_height / 2}] m1]
set label_at(vdd_logic) [list [expr {$left + 0.5}] [expr {$rail_vs + $rail_height / 2}] m1]

# Cover the input inverter with an n-well on vdd_logic and the rest with one on vs
set well_bottom [expr {$top_p - $widest_p - $well_surround}]
set well_top [expr {$rail_top + $well_surround}]
rect nwell [expr {$left - 0.2}] $well_bottom $well_split $well_top
rect nwell $vs_well_left $well_bottom [expr {$right + 0.3}] $well_top

# Label the ports and write the cell
label_ports $ports label_at
write_cell $cell
quit -noprompt
