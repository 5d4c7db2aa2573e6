# Drawing procedures

# Kit PCell geometry, in um
set contact_offset 0.19
set diffusion_end 0.15
set centre_shift 0.095
set gate_contact 0.22
set gate_pad 0.145
set cap_plate_surround 0.6

# Wire, stub and via sizes, in um
set wire 0.3
set stub 0.2
set via 0.2

# Snap to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint a rectangle between two corners
proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# Paint a square around its centre
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Start the cell in an empty folder of its own, because build/layout is shared
proc start_cell {cell} {
    file mkdir build/layout/$cell
    cd build/layout/$cell
    foreach old [glob -nocomplain *.mag *.ext] {
        file delete $old
    }
    cellname rename (UNNAMED) $cell
    box values 0 0 0 0
}

# Measure a device along its fingers
proc finger_pitch {length} {
    global contact_offset
    return [expr {$length + 2 * $contact_offset}]
}

proc device_width {length fingers} {
    global diffusion_end
    return [expr {$fingers * [finger_pitch $length] + 2 * $diffusion_end}]
}

# Place a made cell in the cell being drawn, by its origin
proc place_cell {def instance x y} {
    global cell
    load $cell
    getcell $def child 0 0 parent [snap $x]um [snap $y]um
    identify $instance
}

# Place a made kit device by the centre of its diffusion and keep its geometry.
# The kit centres a cell on its bounding box, so with a gate pad on one side only
# the origin sits 0.095 um off the diffusion centre, toward the pad.
proc place_device {def instance x y w length fingers side} {
    global device centre_shift
    set origin_y [expr {$side eq "top" ? $y + $centre_shift : $y - $centre_shift}]
    place_cell $def $instance $x $origin_y
    set device($instance) [dict create x $x y $y w $w l $length nf $fingers side $side]
}

# Find a contact or gate of a placed device, counted from its left end
proc contact_x {instance index} {
    global device
    dict with device($instance) {}
    return [expr {$x + ($index - $nf / 2.0) * [finger_pitch $l]}]
}

proc gate_x {instance index} {
    global device
    dict with device($instance) {}
    return [expr {$x + ($index + 0.5 - $nf / 2.0) * [finger_pitch $l]}]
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

# Run a contact to its rail in m1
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

# Join the gate pads of an NMOS and the PMOS above it in m2
proc gate_join {lower upper} {
    global device stub
    set x [dict get $device($lower) x]
    rect m2 [expr {$x - $stub / 2}] [pad_y $lower] [expr {$x + $stub / 2}] [pad_y $upper]
}

# Join the gates of one column and take them to a track
proc gate_column {lower upper track_y} {
    global device via
    gate_join $lower $upper
    set x [dict get $device($lower) x]
    square via2 $x $track_y $via
    return $x
}

# Keep a via on a track, to draw each track segment once all are known. A column
# keeps its own segment apart from those of the same net in other columns.
proc join_track {track_y net x {column {}}} {
    global segments
    lappend segments([list $track_y $net $column]) $x
}

# Draw every track segment in m3
proc draw_tracks {} {
    global segments wire
    foreach key [array names segments] {
        set track_y [lindex $key 0]
        set xs [lsort -real $segments($key)]
        rect m3 [expr {[lindex $xs 0] - $wire / 2}] [expr {$track_y - $wire / 2}] \
            [expr {[lindex $xs end] + $wire / 2}] [expr {$track_y + $wire / 2}]
    }
}

# Draw an m4 spine with a via3 on every track it joins
proc draw_spine {net x stops low high} {
    global via wire
    foreach stop $stops {
        square via3 $x $stop $via
        join_track $stop $net $x
    }
    rect m4 [expr {$x - $wire / 2}] [expr {$low - $wire / 2}] [expr {$x + $wire / 2}] [expr {$high + $wire / 2}]
}

# Draw a tap strip with a row of contacts
proc tap {diffusion contact x1 x2 tap_y} {
    rect $diffusion $x1 [expr {$tap_y - 0.18}] $x2 [expr {$tap_y + 0.18}]
    rect $contact [expr {$x1 + 0.1}] [expr {$tap_y - 0.08}] [expr {$x2 - 0.1}] [expr {$tap_y + 0.08}]
}

# Draw the vss and vs rails with their taps, and the n-well from the PMOS row
# up past the vs rail
proc supply_rails {left right well_bottom} {
    global rail_vss rail_vs rail_height well_surround
    set rail_top [expr {$rail_vs + $rail_height}]
    rect m1 $left $rail_vss $right [expr {$rail_vss + $rail_height}]
    tap hvpsd hvpsc [expr {$left + 0.3}] [expr {$right - 0.3}] [expr {$rail_vss + 0.22}]
    rect m1 $left $rail_vs $right $rail_top
    tap hvnsd hvnsc [expr {$left + 0.8}] [expr {$right - 0.8}] [expr {$rail_top - 0.22}]
    rect nwell $left $well_bottom $right [expr {$rail_top + $well_surround}]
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

# Place a square MIM cap by the lower left corner of its bottom plate and
# return its centre
proc place_cap {instance size left bottom} {
    global cap_plate_surround
    set plate [expr {$size + 2 * $cap_plate_surround}]
    set x [expr {$left + $plate / 2}]
    set y [expr {$bottom + $plate / 2}]
    place_cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size] $instance $x $y
    return [list $x $y]
}

# Label the ports in the order of the schematic, each on a square of the given
# size at its spot
proc label_ports {ports spots {size 0}} {
    upvar $spots spot
    set half [expr {$size / 2.0}]
    set index 1
    foreach net $ports {
        lassign $spot($net) x y layer
        box values [snap [expr {$x - $half}]]um [snap [expr {$y - $half}]]um \
            [snap [expr {$x + $half}]]um [snap [expr {$y + $half}]]um
        label $net c $layer
        select area label
        port make $index
        select clear
        incr index
    }
}

# Report the size and write the cell with its GDS
proc write_cell {cell} {
    select top cell
    set bounds [box values]
    puts [format "$cell: %.2f x %.2f um" [expr {[lindex $bounds 2] - [lindex $bounds 0]}] \
        [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
    writeall force
    gds write ../$cell.gds
    puts "$cell: wrote build/layout/$cell.gds"
}

# Add the implants of the rhigh bars that Magic leaves out of its GDS, nSD (7/0)
# and EXTBlock (111/0). Both are copies of the pSD around the bars, because the
# kit's deck wants nSD and pSD identical there (Rhi.b).
proc add_rhigh_implants {cell} {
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
    puts "$cell: added the rhigh implants"
}
