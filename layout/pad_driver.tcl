# Pad driver layout

source layout/draw.tcl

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

# Pitches and spacings, in um
set narrow 0.5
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
set cap_left -1.0
set cap_bottom 0

# Place one device with its gate pad toward the middle of the cell. Only a
# wide drain gets the kit's via, because a via on a source leaves too small an
# m2 island (M2.d). The kit's source is the right contact.
proc place {instance type w length x y side} {
    global narrow
    set vias [expr {$w < $narrow ? 0 : 100}]
    set topc [expr {$side eq "top"}]
    set def [magic::gencell_makecell sg13g2::$type w $w l $length nf 1 m 1 \
        topc $topc botc [expr {1 - $topc}] viadrn 0 viasrc $vias]
    place_device $def $instance $x $y $w $length 1 $side
}

start_cell $cell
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
    draw_spine $net $x $stops $track_n $track_p
}

# Draw the tracks and keep spots for the labels
draw_tracks
set label_at(in) [list [expr {$column(1) - 0.9}] $level(2) m3]
set label_at(enb) [list $spine(enb) [expr {$level(1) - 0.6}] m4]
set label_at(en) [list $spine(en) [expr {$level(1) - 0.6}] m4]

# Place the cap and take its top plate to the on spine
puts "$cell: placing the cap"
lassign [place_cap XCDELAY $cap_size $cap_left $cap_bottom] cap_x cap_y
set plate [expr {$cap_size + 2 * $cap_plate_surround}]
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
    drop $x $rail_middle m5
}

# Draw the rails, the taps and the n-well
puts "$cell: drawing rails, taps and the well"
set left [expr {$cap_left - 0.2}]
set right [expr {$spine(en) + 0.8}]
supply_rails $left $right [expr {$top_p - $widest_p - $well_surround}]
set label_at(vss) [list [expr {$right - 0.5}] $rail_middle m1]
set label_at(vs) [list [expr {$right - 0.5}] [expr {$rail_vs + $rail_height / 2}] m1]

# Label the ports and write the cell
label_ports $ports label_at
write_cell $cell
quit -noprompt
