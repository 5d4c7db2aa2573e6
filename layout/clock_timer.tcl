# Clock-loss timer layout

set cell clock_timer

# Kit PCell geometry, in um
set contact_offset 0.19
set centre_shift 0.095
set gate_contact 0.22
set bar_pitch 0.98
set head_offset 28.55
set head_half 0.185
set cap_plate_surround 0.6

# Pitches and spacings, in um
set wire 0.3
set stub 0.2
set via 0.2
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

# Place one device with its gate pad toward the middle of the rows. The kit
# centres the cell on its bounding box, 0.095 um off the diffusion toward the pad.
# Every device here is wide enough for the kit's via on its drain, the right contact.
proc place {instance type w length x y side} {
    global cell device centre_shift
    set topc [expr {$side eq "top"}]
    set def [magic::gencell_makecell sg13g2::$type w $w l $length nf 1 m 1 \
        topc $topc botc [expr {1 - $topc}] viadrn 0 viasrc 100]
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

# Take a drain out on the side away from the gate pad to a track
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

# Take a gate pad to a track
proc gate_to {instance track_y} {
    global device via stub wire
    set x [dict get $device($instance) x]
    set from [pad_y $instance]
    set sign [expr {$track_y > $from ? 1 : -1}]
    rect m2 [expr {$x - $stub / 2}] $from [expr {$x + $stub / 2}] [expr {$track_y + $sign * $wire / 2}]
    square via2 $x $track_y $via
    return $x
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

# Stack vias from an m1 rail up to m4, or to m5 with via4
proc drop {x y top} {
    global via
    square via1 $x $y $via
    foreach layer {m2 m3 m4} {
        square $layer $x $y 0.4
    }
    square via2 $x $y $via
    square via3 $x $y $via
    if {$top eq "m5"} {
        square via4 $x $y $via
    }
}

proc bar_x {index} {
    global resistor_x bar_pitch bars
    return [expr {$resistor_x + ($index - ($bars - 1) / 2.0) * $bar_pitch}]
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
    foreach stop $stops {
        square via3 $x $stop $via
        join_track $stop $net $x
    }
    set low [expr {$net eq "ramp" ? $island_via4 : $track_n}]
    rect m4 [expr {$x - $wire / 2}] [expr {$low - $wire / 2}] [expr {$x + $wire / 2}] [expr {$track_p + $wire / 2}]
}

# Place the resistor left of the devices, its bottom heads below the vss rail
puts "$cell: placing the resistor"
set resistor_y [expr {$head_y + $head_offset}]
set def [magic::gencell_makecell sg13g2::rhigh {*}$resistor]
load $cell
getcell $def child 0 0 parent [snap $resistor_x]um [snap $resistor_y]um
identify XR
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

# Draw every track segment in m3
foreach key [array names segments] {
    lassign $key track_y net
    set xs [lsort -real $segments($key)]
    rect m3 [expr {[lindex $xs 0] - $wire / 2}] [expr {$track_y - $wire / 2}] \
        [expr {[lindex $xs end] + $wire / 2}] [expr {$track_y + $wire / 2}]
}
set label_at(a) [list [expr {$column(1) - 0.9}] $level(1) m3]
set label_at(forceb) [list $spine(forceb) [expr {$level(1) - 0.6}] m4]
set label_at(force) [list $spine(force) [expr {$level(1) - 0.6}] m4]

# Place the cap over the resistor and the devices
puts "$cell: placing the cap"
set plate [expr {$cap_size + 2 * $cap_plate_surround}]
set cap_x [expr {$cap_left + $plate / 2}]
set cap_y [expr {$cap_bottom + $plate / 2}]
set def [magic::gencell_makecell sg13g2::cap_cmim w $cap_size l $cap_size]
load $cell
getcell $def child 0 0 parent [snap $cap_x]um [snap $cap_y]um
identify XC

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
set rail_top [expr {$rail_vs + $rail_height}]
rect m1 $left $rail_vss $right [expr {$rail_vss + $rail_height}]
tap hvpsd hvpsc [expr {$left + 0.3}] [expr {$right - 0.3}] [expr {$rail_vss + 0.22}]
rect m1 $left $rail_vs $right $rail_top
tap hvnsd hvnsc [expr {$left + 0.8}] [expr {$right - 0.8}] [expr {$rail_top - 0.22}]
rect nwell $left [expr {$top_p - $widest_p - $well_surround}] $right [expr {$rail_top + $well_surround}]

# Drop the bottom plate onto the vss rail, clear of the ramp spine and the vs drop
set rail_middle [expr {$rail_vss + $rail_height / 2}]
foreach x [list $spine(forceb) [expr {$right - 0.3}]] {
    drop $x $rail_middle m5
}
set label_at(vss) [list [expr {$right - 0.5}] $rail_middle m1]
set label_at(vs) [list [expr {$right - 0.5}] $rail_middle_vs m1]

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

# Add the implants of the rhigh bars that Magic leaves out of its GDS, nSD (7/0) and
# EXTBlock (111/0). Both are copies of the pSD around the bars, because the kit's deck
# wants nSD and pSD identical there (Rhi.b).
exec python3 -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell(sys.argv[2])
def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, 0))).merged()
implant = region(14).interacting(region(128))
for layer in (7, 111):
    top.shapes(layout.layer(layer, 0)).insert(implant)
layout.write(sys.argv[1])
} ../$cell.gds $cell
puts "$cell: wrote build/layout/$cell.gds"
quit -noprompt
