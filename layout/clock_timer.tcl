# Clock-loss timer layout

source layout/draw.tcl

set cell clock_timer

# Kit PCell geometry of the rhigh bars, in um
set bar_pitch 0.98
set head_offset 28.55
set head_half 0.185

# Pitches and spacings, in um
set rail_height 0.8
set well_surround 0.7

# Ramp resistor. The kit's model gives the schematic's rhigh (l = 56 um, b = 11
# bends) an effective length of 12 l + (2 weff / 1.85 + 0.18 um) b = 679.45 um,
# drawn as twelve straight bars in series, because Magic's own bent rhigh
# extracts wrongly.
set bars 12
set bar_length 56.62
set resistor [list w 0.5 l $bar_length nx $bars guard 0 bar 0]
set resistor_x 6.04

# Ramp cap, drawn by the kit's generator without its dialog check, which clamps
# a cap_cmim to 30 um. Its plate covers the resistor and the devices.
set cap_size 52
set cap_left 0
set cap_bottom 0

# Devices: instance, type, w, l, column and drain net. Every drain is the
# contact toward its spine, on the right, and every source runs to the rail
# beside its row.
set devices {
    {XMRESET sg13_hv_nmos 1 0.45 1 ramp}
    {XMDETN sg13_hv_nmos 0.6 0.45 2 forceb}
    {XMOUTN sg13_hv_nmos 0.6 0.45 3 force}
    {XMLATCH sg13_hv_pmos 1 0.45 1 ramp}
    {XMDETP sg13_hv_pmos 1.2 0.4 2 forceb}
    {XMOUTP sg13_hv_pmos 1.2 0.4 3 force}
}
set gate_columns {{XMDETN XMDETP ramp 1} {XMOUTN XMOUTP forceb 2}}
set gate_tracks {{XMRESET a 1} {XMLATCH forceb 2}}
set widest_p 1.2
set top_p 7.7

# Columns right of the resistor, with the vs drop at their left and a spine
# for each output to the right of its column
set vs_drop 13.6
array set column {1 15.1 2 17.13 3 19.16}
array set spine {ramp 16.115 forceb 18.145 force 20.175}

# Heights: the resistor heads and their lines, the vss rail, NMOS contact
# track, NMOS diffusion bottom, gate tracks, PMOS diffusion top, PMOS contact
# track and vs rail
set head_y -3.21
set line_vs -2.2
set line_ramp -1.2
set rail_vss 0
set track_n 1.4
set bottom_n 2.0
array set level {1 4.9 2 5.5}
set track_p [expr {$top_p + 0.6}]
set rail_vs [expr {$track_p + 0.6}]

set ports {a force forceb vs vss}

# Place one device with its gate pad toward the middle of the rows. Every
# device here is wide enough for the kit's via on its drain, the right contact.
proc place {instance type w length x y side} {
    set topc [expr {$side eq "top"}]
    set def [magic::gencell_makecell sg13g2::$type w $w l $length nf 1 m 1 \
        topc $topc botc [expr {1 - $topc}] viadrn 0 viasrc 100]
    place_device $def $instance $x $y $w $length 1 $side
}

proc bar_x {index} {
    global resistor_x bar_pitch bars
    return [expr {$resistor_x + ($index - ($bars - 1) / 2.0) * $bar_pitch}]
}

start_cell $cell
array set segments {}

# Place the NMOS row on one bottom line and the PMOS row on one top line
puts "$cell: placing the devices"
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

# Join the gates. In the first column a and forceb leave on separate tracks,
# a below, so their m2 stubs do not meet.
foreach entry $gate_columns {
    lassign $entry lower upper net index
    join_track $level($index) $net [gate_column $lower $upper $level($index)]
}
foreach entry $gate_tracks {
    lassign $entry instance net index
    join_track $level($index) $net [gate_to $instance $level($index)]
}
join_track $level(1) a [expr {$column(1) - 1.2}]

# Draw the m4 spines from the NMOS track to the PMOS track. The ramp spine runs
# on down to the resistor line and the cap's top-plate island.
set island_top [expr {$cap_bottom - 1.2}]
set island_bottom [expr {$island_top - 2.2}]
set island_via4 [expr {$island_bottom + 0.3}]
array set spine_stops [list ramp [list $level(1) $line_ramp] forceb [list $level(2)] force {}]
foreach net {ramp forceb force} {
    set x $spine($net)
    set stops [concat [list $track_n $track_p] $spine_stops($net)]
    set low [expr {$net eq "ramp" ? $island_via4 : $track_n}]
    draw_spine $net $x $stops $low $track_p
}

# Place the resistor left of the devices, its bottom heads below the vss rail
puts "$cell: placing the resistor"
set resistor_y [expr {$head_y + $head_offset}]
place_cell [magic::gencell_makecell sg13g2::rhigh {*}$resistor] XR $resistor_x $resistor_y
set head(top) [expr {$resistor_y + $head_offset}]
set head(bottom) $head_y

# Join the bars in series with m2 links, alternately at the top and the bottom
for {set index 0} {$index < $bars - 1} {incr index} {
    set side [expr {$index % 2 ? "bottom" : "top"}]
    rect m2 [expr {[bar_x $index] - 0.18}] [expr {$head($side) - $head_half}] \
        [expr {[bar_x [expr {$index + 1}]] + 0.18}] [expr {$head($side) + $head_half}]
}

# Take the free ends to the lines of vs and ramp above the bottom heads
foreach {net index line_y} [list vs 0 $line_vs ramp [expr {$bars - 1}] $line_ramp] {
    set x [bar_x $index]
    rect m2 [expr {$x - $wire / 2}] $head(bottom) [expr {$x + $wire / 2}] [expr {$line_y + $wire / 2}]
    square via2 $x $line_y $via
    join_track $line_y $net $x
}
join_track $line_vs vs $vs_drop

# Take the vs line up to the vs rail in m4
square via3 $vs_drop $line_vs $via
set rail_middle_vs [expr {$rail_vs + $rail_height / 2}]
rect m4 [expr {$vs_drop - $wire / 2}] [expr {$line_vs - $wire / 2}] [expr {$vs_drop + $wire / 2}] $rail_middle_vs
drop $vs_drop $rail_middle_vs m4

# Draw the tracks and keep spots for the labels
draw_tracks
set label_at(a) [list [expr {$column(1) - 0.9}] $level(1) m3]
set label_at(forceb) [list $spine(forceb) [expr {$level(1) - 0.6}] m4]
set label_at(force) [list $spine(force) [expr {$level(1) - 0.6}] m4]

# Place the cap over the resistor and the devices
puts "$cell: placing the cap"
place_cap XC $cap_size $cap_left $cap_bottom

# Take the top plate (ramp) through TopMetal1 to an m5 island below the plate,
# on the ramp spine
set island_x1 [expr {$spine(ramp) - 0.82}]
set island_x2 [expr {$spine(ramp) + 0.82}]
rect m6 $island_x1 [expr {$cap_bottom + $cap_plate_surround + 1.0}] $island_x2 $island_bottom
rect m5 $island_x1 $island_bottom $island_x2 $island_top
square via4 $spine(ramp) $island_via4 $via
square via5 $spine(ramp) [expr {$island_bottom + 1.38}] 0.62

# Draw the rails, the taps and the n-well
puts "$cell: drawing rails, taps and the well"
set left [expr {$vs_drop - 0.5}]
set right [expr {$spine(force) + 0.8}]
supply_rails $left $right [expr {$top_p - $widest_p - $well_surround}]

# Drop the bottom plate onto the vss rail, clear of the ramp spine and the vs drop
set rail_middle [expr {$rail_vss + $rail_height / 2}]
foreach x [list $spine(forceb) [expr {$right - 0.3}]] {
    drop $x $rail_middle m5
}
set label_at(vss) [list [expr {$right - 0.5}] $rail_middle m1]
set label_at(vs) [list [expr {$right - 0.5}] $rail_middle_vs m1]

# Label the ports and write the cell
label_ports $ports label_at
write_cell $cell
add_rhigh_implants $cell
quit -noprompt
