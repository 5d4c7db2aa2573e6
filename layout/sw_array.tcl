# Switch array layout

source layout/draw.tcl

set cell sw_array

# Pitches and spacings, in um
set device_gap 0.6
set narrow 0.5
set track_pitch 0.6
set margin 0.35
set gate_margin 1.35
set vertical_offset 0.55
# SH's verticals sit further out, to keep H (18.6 pF, held) away from O
set sh_offset 1.1
set rail_height 0.8
set nwell_surround 0.7

set length_n 0.45
set length_p 0.4

# Columns from left to right: name, a, b, en, enb, then total w and fingers of
# the main NMOS, main PMOS, each NMOS dummy and each PMOS dummy. SAV sits beside
# SBG and SR beside SZ, because the injections of each pair must cancel. SH
# sits at the end, so H has no gate track of another switch beside it.
set switches {
    {sbo pad_b vout z zb 8 2 8 2 4 1 4 1}
    {sao pad_a vout z zb 8 2 8 2 4 1 4 1}
    {sav pad_a vs s sb 4 1 16 4 2 1 8 2}
    {sbg pad_b vss s sb 5 2 4 1 2.5 1 2 1}
    {sc n vout zc zcb 2 1 2 1 1 1 1 1}
    {sp o vout zp zpb 0.6 1 0.6 1 0.3 1 0.3 1}
    {sz o m za zab 1.5 1 1.5 1 0.75 1 0.75 1}
    {sr p vr zr zrb 0.6 1 0.6 1 0.3 1 0.3 1}
    {sh o h si sib 0.6 1 0.6 1 0.3 1 0.3 1}
}
set ports {pad_a pad_b vout n p vr o m h z zb s sb zc zcb zr zrb za zab zp zpb si sib vs vss}
set globals {vout pad_a pad_b o}

start_cell $cell

# Set the rows and tracks from the widest fingers
set widest_n 0
set widest_p 0
foreach entry $switches {
    lassign $entry name a b en enb wn fn wp fp wdn fdn wdp fdp
    foreach {w f} [list $wn $fn $wdn $fdn] {
        set widest_n [expr {max($widest_n, double($w) / $f)}]
    }
    foreach {w f} [list $wp $fp $wdp $fdp] {
        set widest_p [expr {max($widest_p, double($w) / $f)}]
    }
}

set rail_vss 0
set gate_n_en [expr {$rail_vss + $rail_height + 0.7}]
set gate_n_enb [expr {$gate_n_en + $track_pitch}]
set top_n [expr {$gate_n_enb + $wire / 2 + 0.3 + $gate_pad + $gate_contact + $widest_n}]
set track(n_a) [expr {$top_n + 0.9}]
set track(n_b) [expr {$track(n_a) + $track_pitch}]
set y [expr {$track(n_b) + $track_pitch}]
foreach net $globals {
    set track($net) $y
    set y [expr {$y + $track_pitch}]
}
set track(p_a) $y
set track(p_b) [expr {$y + $track_pitch}]
set bottom_p [expr {$track(p_b) + 0.9}]
set gate_p_enb [expr {$bottom_p + $widest_p + $gate_contact + $gate_pad + 0.3 + $wire / 2}]
set gate_p_en [expr {$gate_p_enb + $track_pitch}]
set rail_vs [expr {$gate_p_en + 0.7}]

# Find where a supply net drops onto its rail, clear of the tap
proc drop_y {net} {
    global rail_vs rail_vss rail_height
    if {$net eq "vs"} {
        return [expr {$rail_vs + 0.22}]
    }
    return [expr {$rail_vss + $rail_height - 0.22}]
}

# Place one device and return its terminals, its gates and the height of its
# gate pads. Fingers under 0.5 um get no vias on their contacts, because the
# kit's via there overhangs the diffusion and crowds the gate contact (M1.b,
# M1.d, M2.b).
proc place {instance type w fingers length x diffusion_y side} {
    global narrow
    set per_finger [snap [expr {double($w) / $fingers}]]
    set vias [expr {$per_finger < $narrow ? 0 : 100}]
    set topc [expr {$side eq "top"}]
    set def [magic::gencell_makecell sg13g2::$type w $per_finger l $length nf $fingers m 1 \
        topc $topc botc [expr {1 - $topc}] viasrc $vias viadrn $vias]
    place_device $def $instance $x $diffusion_y $per_finger $length $fingers $side
    set terminals {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend terminals [contact_x $instance $k]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [gate_x $instance $k]
    }
    return [list $terminals $gates [pad_y $instance]]
}

# Draw an m2 stub from a device terminal or gate pad to an m3 track
proc stub_to {x from track_y {overhang 0}} {
    global stub via wire
    if {$track_y > $from} {
        rect m2 [expr {$x - $stub / 2}] [expr {$from - $overhang}] [expr {$x + $stub / 2}] [expr {$track_y + $wire / 2}]
    } else {
        rect m2 [expr {$x - $stub / 2}] [expr {$track_y - $wire / 2}] [expr {$x + $stub / 2}] [expr {$from + $overhang}]
    }
    square via2 $x $track_y $via
}

array set segments {}
array set rail_drops {}
set verticals {}
set x 0.0

puts "sw_array: placing the nine switches"
set column 0
foreach entry $switches {
    lassign $entry name a b en enb wn fn wp fp wdn fdn wdp fdp

    # Size the column from the wider row
    set row_n [expr {[device_width $length_n $fn] + 2 * [device_width $length_n $fdn] + 2 * $device_gap}]
    set row_p [expr {[device_width $length_p $fp] + 2 * [device_width $length_p $fdp] + 2 * $device_gap}]
    set row [expr {max($row_n, $row_p)}]
    set left $x
    set centre [expr {$left + $gate_margin + $row / 2}]
    set right [expr {$left + $gate_margin + $row + $margin}]

    # Place each row as dummy, main, dummy
    foreach polarity {n p} {
        if {$polarity eq "n"} {
            set type sg13_hv_nmos
            set length $length_n
            set main [list $wn $fn]
            set dummy [list $wdn $fdn]
            set main_gate $en
            set dummy_gate $enb
            set side bottom
            set width $row_n
        } else {
            set type sg13_hv_pmos
            set length $length_p
            set main [list $wp $fp]
            set dummy [list $wdp $fdp]
            set main_gate $enb
            set dummy_gate $en
            set side top
            set width $row_p
        }
        set main_width [device_width $length [lindex $main 1]]
        set dummy_width [device_width $length [lindex $dummy 1]]
        set start [expr {$centre - $width / 2}]
        set spots [list \
            [list dummy_a [expr {$start + $dummy_width / 2}] $dummy $dummy_gate] \
            [list main [expr {$start + $dummy_width + $device_gap + $main_width / 2}] $main $main_gate] \
            [list dummy_b [expr {$start + $width - $dummy_width / 2}] $dummy $dummy_gate]]
        foreach spot $spots {
            lassign $spot role device_x size gate_net
            lassign $size w fingers
            set half [expr {double($w) / $fingers / 2}]
            if {$polarity eq "n"} {
                set diffusion_y [expr {$top_n - $half}]
                set gate_tracks [list $en $gate_n_en $enb $gate_n_enb]
            } else {
                set diffusion_y [expr {$bottom_p + $half}]
                set gate_tracks [list $en $gate_p_en $enb $gate_p_enb]
            }
            lassign [place ${name}_${polarity}_$role $type $w $fingers $length $device_x $diffusion_y $side] \
                terminals gates gate_y

            # Take each terminal from the middle of its contact to the a or b track of its own row
            set per_finger [expr {double($w) / $fingers}]
            if {$per_finger < $narrow} {
                set from [expr {$polarity eq "n" ? $top_n + 0.25 : $bottom_p - 0.25}]
                set overhang [expr {$via / 2 + 0.05}]
            } else {
                set from $diffusion_y
                set overhang 0
            }
            set k 0
            foreach terminal $terminals {
                if {$per_finger < $narrow} {
                    rect m1 [expr {$terminal - $wire / 2}] [expr {min($diffusion_y, $from - $via / 2 - 0.05)}] \
                        [expr {$terminal + $wire / 2}] [expr {max($diffusion_y, $from + $via / 2 + 0.05)}]
                    square via1 $terminal $from $via
                }
                switch $role {
                    dummy_a {set side_net a}
                    dummy_b {set side_net b}
                    main {set side_net [expr {$k % 2 ? "b" : "a"}]}
                }
                set net [expr {$side_net eq "a" ? $a : $b}]
                set track_y $track(${polarity}_$side_net)
                stub_to $terminal $from $track_y $overhang
                join_track $track_y $net $terminal $column
                incr k
            }

            # Take each gate to the track of its own phase
            set gate_y_track [dict get $gate_tracks $gate_net]
            foreach gate $gates {
                stub_to $gate $gate_y $gate_y_track
                join_track $gate_y_track $gate_net $gate
            }
        }
    }

    # Join the rows through m4, and each net that crosses columns through its global track
    set offset [expr {$name eq "sh" ? $sh_offset : $vertical_offset}]
    set x_a [expr {$centre - $offset}]
    set x_b [expr {$centre + $offset}]
    foreach {net side_x side} [list $a $x_a a $b $x_b b] {
        set stops [list $track(n_$side) $track(p_$side)]
        join_track $track(n_$side) $net $side_x $column
        join_track $track(p_$side) $net $side_x $column
        if {[lsearch $globals $net] >= 0} {
            lappend stops $track($net)
            join_track $track($net) $net $side_x
        }
        if {$net in {vs vss}} {
            lappend stops [drop_y $net]
            set rail_drops($side_x) $net
        }
        lappend verticals [list $side_x $stops]
    }

    # Join the gate tracks of both rows at the left of the column
    set x_en [expr {$left + 0.45}]
    set x_enb [expr {$x_en + $wire + 0.25}]
    foreach {net vertical_x stops} [list $en $x_en [list $gate_n_en $gate_p_en] $enb $x_enb [list $gate_n_enb $gate_p_enb]] {
        foreach stop $stops {
            join_track $stop $net $vertical_x
        }
        lappend verticals [list $vertical_x $stops]
    }
    set x $right
    incr column
}
set width [expr {$x + 0.4}]

puts "sw_array: drawing tracks and verticals"

# Draw every track segment and keep a spot for its label
foreach key [array names segments] {
    lassign $key track_y net column
    set xs [lsort -real $segments($key)]
    set x1 [expr {[lindex $xs 0] - $wire}]
    set x2 [expr {[lindex $xs end] + $wire}]
    rect m3 $x1 [expr {$track_y - $wire / 2}] $x2 [expr {$track_y + $wire / 2}]
    if {![info exists label_at($net)]} {
        set label_at($net) [list [expr {$x1 + 0.1}] $track_y m3]
    }
}

# Draw the m4 verticals with a via on each track they serve
foreach vertical $verticals {
    lassign $vertical vertical_x stops
    set stops [lsort -real $stops]
    rect m4 [expr {$vertical_x - $wire / 2}] [expr {[lindex $stops 0] - $wire / 2}] \
        [expr {$vertical_x + $wire / 2}] [expr {[lindex $stops end] + $wire / 2}]
    foreach stop $stops {
        square via3 $vertical_x $stop $via
    }
}

# Draw the supply rails with their taps, and drop the vs and vss nets onto them
puts "sw_array: drawing rails, taps and n-well"
foreach {rail diffusion contact} [list $rail_vss hvpsd hvpsc $rail_vs hvnsd hvnsc] {
    set x1 1.0
    set x2 [expr {$width - 1.0}]
    rect m1 $x1 $rail $x2 [expr {$rail + $rail_height}]
    tap $diffusion $contact $x1 $x2 [expr {$rail + ($rail == $rail_vss ? 0.22 : $rail_height - 0.22)}]
}
foreach drop_x [array names rail_drops] {
    set y [drop_y $rail_drops($drop_x)]
    square m3 $drop_x $y 0.4
    square m2 $drop_x $y 0.4
    square via2 $drop_x $y $via
    square via1 $drop_x $y $via
}
set label_at(vss) [list 1.5 [expr {$rail_vss + $rail_height / 2}] m1]
set label_at(vs) [list 1.5 [expr {$rail_vs + $rail_height / 2}] m1]

# Cover the PMOS row and the vs tap with one n-well
rect nwell 0 [expr {$bottom_p - $nwell_surround}] $width [expr {$rail_vs + $rail_height + $nwell_surround}]

# Label the ports and write the cell
label_ports $ports label_at
write_cell $cell
quit -noprompt
