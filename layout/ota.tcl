# OTA layout

source layout/draw.tcl

set cell ota

# Kit PCell geometry, in um
set poly_end 0.18
set head_pitch 1.48
set head_offset 0.24

# Rules and pitches taken here, in um
set device_gap 0.6
set tap_space 1.0
set well_gap 2.5
set well_surround 1.2
set spine_overhang 0.25
array set tap_reach {vs 14.5 vss 18.2}

# Rows from the bottom: name, polarity, then each device as
# instance, width per finger, length, fingers and gate side
set rows {
    {bias_n n {
        {MFEEDP 5 2 1 top} {MTAIL_1 12 2 1 top} {MBIASN 10 2 1 top}
        {MTAIL_2 12 2 1 top} {MFEEDPC 5 2 1 top} {MBIASNC 1.25 4 1 top}}}
    {pair n {
        {PAIR_DUMMY_1 10 2 1 top} {MINP_1 10 2 1 top} {MINM 10 2 2 bottom}
        {MINP_2 10 2 1 top} {PAIR_DUMMY_2 10 2 1 top}}}
    {sink n {
        {SINK_DUMMY_1 8 4 1 top} {MSINKP_1 8 4 1 top} {MSINKM 8 4 2 top}
        {MSINKP_2 8 4 1 top} {MCASNP 8 2 1 bottom} {MCASNM 8 2 1 bottom}
        {SINK_DUMMY_2 8 2 1 top}}}
    {cascode p {
        {CASCODE_DUMMY_1 8 1 1 top} {MCASPP_1 8 1 2 top} {MCASPM 8 1 4 top}
        {MCASPP_2 8 1 2 top} {CASCODE_DUMMY_2 8 1 1 top}}}
    {source p {
        {SOURCE_DUMMY_1 16 2 1 top} {MSRCP_1 16 2 2 top} {MSRCM 16 2 4 top}
        {MSRCP_2 16 2 2 top} {SOURCE_DUMMY_2 16 2 1 top}}}
    {bias_p p {
        {MREF 4 2 1 top} {MFEEDN 2 2 1 top} {MFEEDNC 1 2 1 top}
        {MBIASPC 3.5 2 1 top} {MBIASP 10 2 2 top}}}
}

# Tracks over each row: net, offset from the row centre, and the contacts it
# takes as instance and contact index (0 is the left end of the device)
set tracks {
    bias_n {
        {vss 0 {MFEEDP 1 MTAIL_1 1 MBIASN 1 MTAIL_2 0 MFEEDPC 1 MBIASNC 1}}
        {tail -0.9 {MTAIL_1 0 MTAIL_2 1}}
        {bias_p -1.8 {MFEEDP 0}}
        {cascode_p 1.8 {MFEEDPC 0}}}
    pair {
        {tail 0 {MINP_1 1 MINM 1 MINP_2 0}}
        {fold_p 1.8 {MINP_1 0 MINP_2 1}}
        {fold_m -1.8 {MINM 0 MINM 2}}
        {vss 3.6 {PAIR_DUMMY_1 0 PAIR_DUMMY_1 1 PAIR_DUMMY_2 0 PAIR_DUMMY_2 1}}}
    sink {
        {vss 0 {SINK_DUMMY_1 0 SINK_DUMMY_1 1 MSINKP_1 1 MSINKM 1 MSINKP_2 0 SINK_DUMMY_2 0 SINK_DUMMY_2 1}}
        {sink_p 0.9 {MSINKP_1 0 MSINKP_2 1 MCASNP 0}}
        {sink_m -0.9 {MSINKM 0 MSINKM 2 MCASNM 0}}
        {mirror 1.8 {MCASNP 1}}
        {out -1.8 {MCASNM 1}}}
    cascode {
        {vs 0 {CASCODE_DUMMY_1 0 CASCODE_DUMMY_1 1 CASCODE_DUMMY_2 0 CASCODE_DUMMY_2 1}}
        {fold_p 1.8 {MCASPP_1 0 MCASPP_1 2 MCASPP_2 0 MCASPP_2 2}}
        {fold_m -1.8 {MCASPM 0 MCASPM 2 MCASPM 4}}
        {mirror 2.7 {MCASPP_1 1 MCASPP_2 1}}
        {out -2.7 {MCASPM 1 MCASPM 3}}}
    source {
        {vs 0 {SOURCE_DUMMY_1 0 SOURCE_DUMMY_1 1 MSRCP_1 1 MSRCM 1 MSRCM 3 MSRCP_2 1 SOURCE_DUMMY_2 0 SOURCE_DUMMY_2 1}}
        {fold_p 1.8 {MSRCP_1 0 MSRCP_1 2 MSRCP_2 0 MSRCP_2 2}}
        {fold_m -1.8 {MSRCM 0 MSRCM 2 MSRCM 4}}}
    bias_p {
        {vs 0 {MREF 1 MFEEDN 1 MFEEDNC 1 MBIASPC 1 MBIASP 1}}
        {bias_n -0.6 {MFEEDN 0}}
        {cascode_n -1.5 {MFEEDNC 0}}}
}

# Gate lines: net and the devices whose gates it joins, at the outermost gate pad
set gate_lines {
    bias_n {{bias_n {MFEEDP MTAIL_1 MBIASN MTAIL_2 MFEEDPC}} {cascode_n {MBIASNC}}}
    pair {{inp {MINP_1 MINP_2}} {inm {MINM}}}
    sink {{mirror {MSINKP_1 MSINKM MSINKP_2}} {cascode_n {MCASNP MCASNM}}}
    cascode {{cascode_p {MCASPP_1 MCASPM MCASPP_2}}}
    source {{bias_p {MSRCP_1 MSRCM MSRCP_2}}}
    bias_p {{ibias {MREF MFEEDN MFEEDNC}} {cascode_p {MBIASPC}} {bias_p {MBIASP}}}
}

# Contacts joined to their own gate in m2: the diodes and the dummies
set ties {
    MBIASN 0 MBIASNC 0 PAIR_DUMMY_1 1 PAIR_DUMMY_2 0 SINK_DUMMY_1 1 SINK_DUMMY_2 1
    CASCODE_DUMMY_1 1 CASCODE_DUMMY_2 0 SOURCE_DUMMY_1 1 SOURCE_DUMMY_2 0
    MREF 0 MBIASPC 0 MBIASP 0 MBIASP 2
}

# Vertical m4 spines, one per net that leaves a row
array set spine {
    vss -19.0 vs -18.0 ibias -17.0 bias_n -16.0
    inp -3.6 mirror -2.4 fold_p -1.2 tail 0.0 fold_m 1.2 out 2.4 inm 3.6
    bias_p 16.0 cascode_p 17.0 cascode_n 18.0
}
set ports {vs vss ibias inp inm out vr}

# Divider bars. Each resistor is four straight bars in series, each a quarter of the
# effective length that the model gives the schematic's bent rhigh (l = 105 um, b = 1),
# 2 l + (2 weff / 1.85 + 0.18 um) b = 211.2 um. Magic's own bent rhigh extracts wrongly.
set bars 10
set bar_length 52.8
set resistor [list w 1 l $bar_length nx $bars guard 0]
set resistor_x 26.7
set head_y [expr {$bar_length / 2 + $head_offset}]

# Head lines of the divider: net, line from the heads outward, bars, and whether
# the line runs on to the m4 of its net
set divider_top {
    {link_bottom 0 {3 6} 0}
    {vr 1 {2 8} 1}
    {vs 2 {1} 1}
    {vss 3 {0 7 9} 1}
}
set divider_bottom {
    {link_top_a 0 {1 4} 0}
    {link_top_b 0 {5 8} 0}
    {vss 1 {0 9} 1}
}
set divider_links {top 4 bottom 2 bottom 6}

# MIM cap, drawn by the kit's generator without its dialog check, which clamps a
# cap_cmim to 30 um. The deck allows up to 5625 um2 (MIM.g).
set cap_size 45
set cap_left -19.6
set cap_bottom -1.5

# Keep each m3 shape with its net, to look for shorts at the end
proc m3 {net x1 y1 x2 y2} {
    global metal3
    rect m3 $x1 $y1 $x2 $y2
    lappend metal3 [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Place one device, making each kit cell once for all devices of its size
proc place {instance type w length fingers x y side} {
    global madecells
    set topc [expr {$side eq "top"}]
    set key [list $type $w $length $fingers $topc]
    if {![info exists madecells($key)]} {
        set madecells($key) [magic::gencell_makecell sg13g2::$type w $w l $length nf $fingers \
            topc $topc botc [expr {1 - $topc}]]
    }
    place_device $madecells($key) $instance $x $y $w $length $fingers $side
}

# Put a via2 on a contact, running its m2 past the diffusion on the side
# without a gate pad when the track lies beyond the contact
proc contact_via {instance index track_y} {
    global device via
    dict with device($instance) {}
    set contact [contact_x $instance $index]
    set reach [expr {$w / 2.0 - 0.03 - $via / 2 - 0.045}]
    if {$track_y < $y - $reach || $track_y > $y + $reach} {
        set beyond [expr {$track_y > $y ? "top" : "bottom"}]
        if {$beyond eq $side} {
            error "$instance contact $index cannot reach a track at $track_y past its gate pads"
        }
        set edge [expr {$track_y > $y ? $y + $w / 2.0 - 0.1 : $y - $w / 2.0 + 0.1}]
        rect m2 [expr {$contact - 0.1}] $edge [expr {$contact + 0.1}] \
            [expr {$track_y > $y ? $track_y + 0.145 : $track_y - 0.145}]
    }
    square via2 $contact $track_y $via
    return $contact
}

# Draw one m3 track from its vias to the spine of its net
proc track {net track_y xs} {
    global spine spine_stops wire
    if {[info exists spine($net)]} {
        lappend xs $spine($net)
        lappend spine_stops($net) $track_y
    }
    set xs [lsort -real $xs]
    set half [expr {$wire / 2}]
    m3 $net [expr {[lindex $xs 0] - $half}] [expr {$track_y - $half}] \
        [expr {[lindex $xs end] + $half}] [expr {$track_y + $half}]
}

# Join the gates of several devices on one line at the outermost gate pad
proc gate_line {net instances} {
    global device via wire
    set side [dict get $device([lindex $instances 0]) side]
    set pads {}
    foreach instance $instances {
        lappend pads [pad_y $instance]
    }
    set line_y [expr {$side eq "top" ? [tcl::mathfunc::max {*}$pads] : [tcl::mathfunc::min {*}$pads]}]
    set xs {}
    foreach instance $instances pad $pads {
        for {set k 0} {$k < [dict get $device($instance) nf]} {incr k} {
            set x [gate_x $instance $k]
            square via2 $x $pad $via
            if {abs($pad - $line_y) > 0.001} {
                m3 $net [expr {$x - $wire / 2}] [expr {$pad - $wire / 2}] \
                    [expr {$x + $wire / 2}] $line_y
            }
            lappend xs $x
        }
    }
    track $net $line_y $xs
}

# Join a contact to the gate beside it, for a diode or a dummy
proc tie {instance index} {
    global device gate_pad
    dict with device($instance) {}
    set contact [contact_x $instance $index]
    set gate [gate_x $instance [expr {$index > 0 ? $index - 1 : 0}]]
    set edge [expr {$contact < $gate ? $contact - 0.1 : $contact + 0.1}]
    set pad [pad_y $instance]
    if {$side eq "top"} {
        rect m2 $edge [expr {$y + $w / 2.0 - 0.4}] $gate [expr {$pad + $gate_pad}]
    } else {
        rect m2 $edge [expr {$pad - $gate_pad}] $gate [expr {$y - $w / 2.0 + 0.4}]
    }
}

# Draw a tap strip with an m3 rail over it and via stacks along it
proc tap_rail {net tap_y x1 x2} {
    global via wire
    if {$net eq "vs"} {
        set diffusion hvnsd
        set contact hvnsc
    } else {
        set diffusion hvpsd
        set contact hvpsc
    }
    rect $diffusion $x1 [expr {$tap_y - 0.25}] $x2 [expr {$tap_y + 0.25}]
    rect $contact [expr {$x1 + 0.12}] [expr {$tap_y - 0.08}] [expr {$x2 - 0.12}] [expr {$tap_y + 0.08}]
    rect m1 $x1 [expr {$tap_y - 0.18}] $x2 [expr {$tap_y + 0.18}]
    set xs [list $x1 $x2]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 1.0} {set x [expr {$x + 3.0}]} {
        square via1 $x $tap_y $via
        rect m2 [expr {$x - 0.15}] [expr {$tap_y - 0.15}] [expr {$x + 0.6}] [expr {$tap_y + 0.15}]
        square via2 [expr {$x + 0.4}] $tap_y $via
        lappend xs $x [expr {$x + 0.4}]
    }
    track $net $tap_y $xs
}

proc bar_x {index} {
    global resistor_x head_pitch bars
    return [expr {$resistor_x + ($index - ($bars - 1) / 2.0) * $head_pitch}]
}

start_cell $cell
set metal3 {}
array set spine_stops {}

# Stack the rows with a tap between each pair and a well gap between polarities
puts "ota: placing the rows"
set y 0.0
set taps [list [list vss $y]]
set previous n
foreach row $rows {
    lassign $row name polarity devices
    set top 0.0
    set bottom 0.0
    set width [expr {-$device_gap}]
    foreach entry $devices {
        lassign $entry instance w length fingers side
        set pad_end [expr {$w / 2.0 + $gate_contact + $gate_pad}]
        set plain_end [expr {$w / 2.0 + $poly_end}]
        set top [expr {max($top, $side eq "top" ? $pad_end : $plain_end)}]
        set bottom [expr {max($bottom, $side eq "top" ? $plain_end : $pad_end)}]
        set width [expr {$width + [device_width $length $fingers] + $device_gap}]
    }
    if {$polarity ne $previous} {
        set y [expr {$y + $well_gap}]
        set well_bottom $y
        set y [expr {$y + $well_surround}]
        lappend taps [list vs $y]
    }
    set previous $polarity
    set centre [expr {$y + $tap_space + $bottom}]
    set row_y($name) $centre
    set type [expr {$polarity eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set x [expr {-$width / 2}]
    foreach entry $devices {
        lassign $entry instance w length fingers side
        set size [device_width $length $fingers]
        place $instance $type $w $length $fingers [expr {$x + $size / 2}] $centre $side
        set x [expr {$x + $size + $device_gap}]
    }
    set y [expr {$centre + $top + $tap_space}]
    lappend taps [list [expr {$polarity eq "n" ? "vss" : "vs"}] $y]
}
set well_top [expr {$y + $well_surround}]

puts "ota: drawing tracks, gates and taps"
foreach {name list} $tracks {
    foreach entry $list {
        lassign $entry net offset contacts
        set track_y [expr {$row_y($name) + $offset}]
        set xs {}
        foreach {instance index} $contacts {
            lappend xs [contact_via $instance $index $track_y]
        }
        track $net $track_y $xs
    }
}
foreach {name list} $gate_lines {
    foreach entry $list {
        gate_line {*}$entry
    }
}
foreach {instance index} $ties {
    tie $instance $index
}
foreach entry $taps {
    lassign $entry net tap_y
    tap_rail $net $tap_y -$tap_reach($net) $tap_reach($net)
}

# Cover the PMOS rows and their taps with one n-well
set well_edge [expr {$tap_reach(vs) + $well_surround}]
rect nwell -$well_edge $well_bottom $well_edge $well_top

# Place the cap over the NMOS rows
puts "ota: placing the cap and the divider"
lassign [place_cap XCVR $cap_size $cap_left $cap_bottom] cap_x cap_y
set plate_right [expr {$cap_x + $cap_size / 2.0 + $cap_plate_surround}]

# Drop the top plate (vr) through TopMetal1 and an m5 island beside the plate
set drop_y [expr {$cap_y + $cap_size / 2.0 - 3.0}]
set island_x [expr {$plate_right + 1.2}]
rect m6 [expr {$cap_x + $cap_size / 2.0 - 1.0}] [expr {$drop_y - 0.82}] [expr {$island_x + 1.64}] [expr {$drop_y + 0.82}]
rect m5 $island_x [expr {$drop_y - 0.82}] [expr {$island_x + 1.64}] [expr {$drop_y + 2.2}]
square via5 [expr {$island_x + 0.82}] $drop_y 0.62
set drop_x [expr {$island_x + 0.82}]
square via4 $drop_x [expr {$drop_y + 1.6}] $via
set vr_label [list $drop_x [expr {$drop_y + 3.0}]]

# Divider: each resistor is four bars in series, RTOP on bars 1 4 5 8 and RBOTTOM
# on 2 3 6 7, with a dummy bar at each end
set first_tap [lindex $taps end 1]
set resistor_y [expr {$first_tap - $head_y - 1.6 - 0.9 * [llength $divider_top]}]
place_cell [magic::gencell_makecell sg13g2::rhigh {*}$resistor bar 0] XR $resistor_x $resistor_y
set head(top) [expr {$resistor_y + $head_y}]
set head(bottom) [expr {$resistor_y - $head_y}]
set line_x(vr) $drop_x
set line_x(vs) [expr {[bar_x [expr {$bars - 1}]] + 1.8}]
set line_x(vss) [expr {$line_x(vs) + 1.0}]

# Join neighbouring heads in m2
foreach {side first} $divider_links {
    rect m2 [expr {[bar_x $first] - 0.43}] [expr {$head($side) - 0.185}] \
        [expr {[bar_x [expr {$first + 1}]] + 0.43}] [expr {$head($side) + 0.185}]
}

# Take the other heads to m3 lines above and below the bars
foreach side {top bottom} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    foreach line [set divider_$side] {
        lassign $line net level indices extend
        set line_y [expr {$head($side) + $sign * (1.6 + 0.9 * $level)}]
        set xs {}
        foreach index $indices {
            set x [bar_x $index]
            rect m2 [expr {$x - 0.15}] $head($side) [expr {$x + 0.15}] [expr {$line_y + $sign * 0.15}]
            square via2 $x $line_y $via
            lappend xs $x
        }
        if {$extend} {
            lappend xs $line_x($net)
            square via3 $line_x($net) $line_y $via
            lappend drops($net) $line_y
        }
        set xs [lsort -real $xs]
        m3 $net [expr {[lindex $xs 0] - 0.15}] [expr {$line_y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$line_y + 0.15}]
    }
}

# Reach the cap drop, the vs rail above and a vss rail below with m4
set vs_rail [lindex $taps end 1]
set vss_rail [lindex $taps [expr {[lsearch -index 0 $taps vs] - 1}] 1]
m3 vs [expr {$tap_reach(vs) - 0.5}] [expr {$vs_rail - 0.15}] [expr {$line_x(vs) + 0.15}] [expr {$vs_rail + 0.15}]
m3 vss [expr {$tap_reach(vss) - 0.5}] [expr {$vss_rail - 0.15}] [expr {$line_x(vss) + 0.15}] [expr {$vss_rail + 0.15}]
lappend drops(vs) $vs_rail
lappend drops(vss) $vss_rail
lappend drops(vr) [expr {$drop_y + 1.6}]
foreach net {vr vs vss} {
    set ys [lsort -real $drops($net)]
    rect m4 [expr {$line_x($net) - 0.15}] [expr {[lindex $ys 0] - 0.3}] \
        [expr {$line_x($net) + 0.15}] [expr {[lindex $ys end] + 0.15}]
    foreach stop $ys {
        if {$net ne "vr" || $stop != [lindex $drops(vr) end]} {
            square via3 $line_x($net) $stop $via
        }
    }
}

# Draw the spines, out to the cell edge for the supplies and the bias input
puts "ota: drawing the spines"
set cell_top [expr {$well_top + 0.5}]
set cell_bottom $cap_bottom
foreach net [array names spine] {
    set stops [lsort -real $spine_stops($net)]
    set low [expr {[lindex $stops 0] - $spine_overhang}]
    set high [expr {[lindex $stops end] + $spine_overhang}]
    if {$net in {vs ibias}} {
        set high $cell_top
    }
    if {$net eq "vss"} {
        set low $cell_bottom
    }
    rect m4 [expr {$spine($net) - $wire / 2}] $low [expr {$spine($net) + $wire / 2}] $high
    foreach stop $stops {
        square via3 $spine($net) $stop $via
    }
    set spine_span($net) [list $low $high]
}

# Tie the bottom plate to the vss spine through via4
lassign $spine_span(vss) low high
set plate_top [expr {$cap_bottom + $cap_size + 2 * $cap_plate_surround}]
for {set y [expr {$low + 0.5}]} {$y < min($high, $plate_top) - 0.5} {set y [expr {$y + 5.0}]} {
    square via4 $spine(vss) $y $via
}

# Look for m3 shapes of two nets that touch or sit closer than the rule
set shorts 0
set count [llength $metal3]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $metal3 $i] net_a ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $metal3 $j] net_b bx1 by1 bx2 by2
        if {$net_a eq $net_b} {
            continue
        }
        if {$ax1 < $bx2 + 0.21 && $bx1 < $ax2 + 0.21 && $ay1 < $by2 + 0.21 && $by1 < $ay2 + 0.21} {
            puts "ota: m3 of $net_a and $net_b too close near [snap $ax1] [snap $ay1]"
            incr shorts
        }
    }
}
if {$shorts > 0} {
    error "ota: $shorts m3 conflicts"
}

# Label the ports on small squares and write the cell
set label_at(vs) [list $spine(vs) [expr {$cell_top - 0.3}] m4]
set label_at(vss) [list $spine(vss) [expr {$cell_bottom + 0.3}] m4]
set label_at(ibias) [list $spine(ibias) [expr {$cell_top - 0.3}] m4]
set label_at(inp) [list $spine(inp) [expr {[lindex $spine_span(inp) 0] + $spine_overhang}] m4]
set label_at(inm) [list $spine(inm) [expr {[lindex $spine_span(inm) 0] + $spine_overhang}] m4]
set label_at(out) [list $spine(out) [expr {[lindex $spine_span(out) 0] + 0.3}] m4]
set label_at(vr) [list {*}$vr_label m4]
label_ports $ports label_at 0.2
write_cell $cell
add_rhigh_implants $cell
quit -noprompt
