# boot_switch layout: kit device generators in two rows facing two channels of met2 tracks

set layout_name boot_switch
source scripts/layout_common.tcl

# Floorplan. The lower row holds everything on the boosted nets, left to right: the series
# resistor, the switch, the avdd PMOS of the feed and pgate, the NMOS of the gate transfer
# over a substrate tap, the boost_top well and the boost capacitor. The upper row, mirrored,
# holds the hold-edge chain (sample_bar, sample_late, hold_late, hold_late_bar) over the
# lower row's gates that it drives. Two channels of met2 tracks lie between the rows: the
# lower row's devices go up to the lower channel, the upper row's down to the upper one, in
# met1 from source and drain and in met3 from the gates. The nets of both rows cross from
# one channel to the other in short met3 risers. `in` and `out` leave at the bottom, so the
# top plate touches no track.

set out_dir [expr {[info exists env(BOOT_SWITCH_OUT)] ? $env(BOOT_SWITCH_OUT) : "build/layout"}]

# channels, one met2 track a net, lowest first; switch_in lowest (the switch reaches it in
# met2). Nets that swing the same way at the hold edge lie side by side, apart from those
# that swing the other way.
set tracks(1) {switch_in gate pgate boost_bottom feed boost_top avdd hold_late sample_bar vss sample hold_late_bar}
set tracks(2) {hold_late_bar sample sample_late vss hold_late sample_bar late_mid avdd}
set risers {hold_late_bar sample_bar hold_late sample avdd vss}
set track_pitch 0.6
set track_width 0.28
set row_top(1) 12.0
set channel_gap 1.4
set gate_line 0.4
set device_gap 0.7
set group_gap 2.0
set riser_width 0.4

# devices: name, generator, parameters, nets (MOS: left, gate, right, body; resistor: top, bottom)
set row(1) {
    {series res_high_po_1p41 {w 1.41 l 1} {switch_in in}}
    {switch nfet_01v8 {w 7.5 l 0.15 nf 2 viasrc 0} {switch_in gate out vss}}
    tap_avdd
    {feed_p pfet_01v8 {w 1 l 0.15} {switch_in sample_bar feed avdd}}
    {pgate_up pfet_01v8_hvt {w 1 l 0.15} {avdd hold_late_bar pgate avdd}}
    tap_vss
    {charge_bottom nfet_01v8 {w 4 l 0.15} {vss hold_late boost_bottom vss}}
    {feed_clear nfet_01v8 {w 0.42 l 0.15} {boost_bottom hold_late feed vss}}
    {feed_n nfet_01v8 {w 1 l 0.15} {feed sample switch_in vss}}
    {pgate_start nfet_01v8 {w 1 l 0.15} {boost_bottom sample pgate vss}}
    {input nfet_01v8 {w 1 l 0.15} {feed gate boost_bottom vss}}
    {pgate_follow nfet_01v8 {w 0.42 l 1} {pgate gate boost_bottom vss}}
    {release nfet_01v8 {w 4 l 0.15} {gate pgate boost_bottom vss}}
    tap_boost_top
    {gate pfet_01v8_hvt {w 2 l 0.15} {gate pgate boost_top boost_top}}
    {charge_top pfet_01v8_hvt {w 1 l 0.5} {boost_top gate avdd boost_top}}
    end_well
    {boost cap_mim_m3_1 {w 12 l 12} {boost_top boost_bottom}}
}
# upper row, mirrored: gates at the top, tap strips above
set row(2) {
    tap_vss
    {invert_n nfet_01v8 {w 0.42 l 0.15} {vss sample sample_bar vss}}
    {delay_n nfet_01v8 {w 0.42 l 0.15} {sample_late sample_bar vss vss}}
    {late_n2 nfet_01v8 {w 0.42 l 0.15} {vss sample_late hold_late vss}}
    {late_n1 nfet_01v8 {w 0.42 l 0.5} {hold_late sample vss vss}}
    {late_bar_n nfet_01v8 {w 0.42 l 0.15} {vss hold_late hold_late_bar vss}}
    tap_avdd
    {late_bar_p pfet_01v8_hvt {w 0.42 l 0.15} {hold_late_bar hold_late avdd avdd}}
    {late_bar_cap1 pfet_01v8_hvt {w 0.84 l 0.5} {avdd hold_late_bar avdd avdd}}
    {late_bar_cap2 pfet_01v8_hvt {w 0.84 l 0.5} {avdd hold_late_bar avdd avdd}}
    {late_p2 pfet_01v8_hvt {w 0.42 l 0.15} {hold_late sample_late late_mid avdd}}
    {late_p1 pfet_01v8_hvt {w 0.42 l 0.15} {late_mid sample avdd avdd}}
    {delay_cap pfet_01v8_hvt {w 0.84 l 0.5} {avdd sample_late avdd avdd}}
    {delay_p pfet_01v8_hvt {w 0.42 l 0.15} {avdd sample_bar sample_late avdd}}
    {invert_p pfet_01v8_hvt {w 0.84 l 0.15} {sample_bar sample avdd avdd}}
}
# mirrored rows, and the upper row's left end
set flipped(1) 0
set flipped(2) 1
set row_start(2) 2.0

# vias with the metal each side needs, longer in y (or in x for via1 across)
proc via1 {x y {across 0}} {
    set dx [expr {$across ? 0.19 : 0.13}]
    set dy [expr {$across ? 0.13 : 0.19}]
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# rectangles of one layer in a generated cell, in um, from its .mag (5 nm units)
proc mag_rects {text layer} {
    set rects {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    return $rects
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# metal1 around one contact: the union of the metal1 pieces that touch it
proc metal_over {contact metal} {
    lassign $contact cx1 cy1 cx2 cy2
    set pieces [list $contact]
    foreach r $metal {
        lassign $r x1 y1 x2 y2
        if {$x1 <= $cx2 + 0.07 && $x2 >= $cx1 - 0.07 && $y1 <= $cy2 + 0.07 && $y2 >= $cy1 - 0.07} {
            lappend pieces $r
        }
    }
    return [bounds $pieces]
}

# One generated cell for each set of parameters; its geometry comes from its own .mag.
proc generator {type parameters} {
    global generated
    set key "$type $parameters"
    if {[info exists generated($key)]} { return $generated($key) }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type scratch {*}$parameters
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    writeall force $cell
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set metal [mag_rects $text metal1]
    set geometry [dict create cell $cell]
    foreach layer {ndiffc pdiffc polycont xpolycontact} {
        set pieces {}
        foreach contact [lsort -real -index 0 [mag_rects $text $layer]] {
            lappend pieces [metal_over $contact $metal]
        }
        dict set geometry $layer $pieces
    }
    foreach layer {ndiff pdiff nwell mimcap metal3 metal4} {
        dict set geometry $layer [mag_rects $text $layer]
    }
    set generated($key) $geometry
    return $geometry
}

proc device_geometry {type parameters} {
    if {$type eq "cap_mim_m3_1"} {
        return [generator $type $parameters]
    }
    return [generator $type [concat $parameters {guard 0 topc 0 botc 1}]]
}

# outline of a device in its own coordinates, and the height of its origin under the row line
proc outline {geometry} {
    return [bounds [concat [dict get $geometry ndiff] [dict get $geometry pdiff] [dict get $geometry nwell] \
        [dict get $geometry polycont] [dict get $geometry xpolycontact] [dict get $geometry metal3]]]
}
proc origin_depth {type geometry} {
    if {$type eq "cap_mim_m3_1"} {
        # plate edge under the channel, for the tabs up to it
        return [expr {0.6 + [lindex [outline $geometry] 3]}]
    } elseif {$type eq "res_high_po_1p41"} {
        return [lindex [dict get $geometry xpolycontact] end 3]
    }
    return [lindex [bounds [concat [dict get $geometry ndiffc] [dict get $geometry pdiffc]]] 3]
}

proc place {name geometry x y flip} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$flip} {
        getcell [dict get $geometry cell] v child 0 0
    } else {
        getcell [dict get $geometry cell] child 0 0
    }
    identify $name
}

# a device's rectangle in the cell, upside down in the mirrored row
proc shift {r x y} {
    global flipped current
    lassign $r x1 y1 x2 y2
    if {[info exists current] && $flipped($current)} {
        return [list [expr {$x1 + $x}] [expr {$y - $y2}] [expr {$x2 + $x}] [expr {$y - $y1}]]
    }
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc centre_x {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc centre_y {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }

# track of a net in the channel of the row being drawn (or of row `index`)
proc track_y {net {index ""}} {
    global tracks track_pitch channel_base current
    if {$index eq ""} { set index $current }
    set position [lsearch $tracks($index) $net]
    if {$position < 0} { fail "no track for $net in channel $index" }
    return [expr {$channel_base($index) + $position * $track_pitch}]
}

# a column that lands on its net's track; the track reaches every column of its net
proc land {net x {index ""}} {
    global reach current
    if {$index eq ""} { set index $current }
    lappend reach($index,$net) $x
}

# met3 columns of each row, which the risers keep clear of
proc column {x1 x2} {
    global columns current
    lappend columns($current) [list $x1 $x2]
}

# met1 from a source or drain stripe straight to its track
proc stub {net stripe} {
    set x [centre_x $stripe]
    set y [track_y $net]
    if {$y > [lindex $stripe 3]} {
        rect metal1 [lindex $stripe 0] [lindex $stripe 3] [lindex $stripe 2] [expr {$y + 0.19}]
    } else {
        rect metal1 [lindex $stripe 0] [lindex $stripe 1] [lindex $stripe 2] [expr {$y - 0.19}]
    }
    via1 $x $y
    land $net $x
}

# met3 from a gate contact across the device straight to its track
proc gate_line {net pad} {
    global gate_line
    set x [centre_x $pad]
    set y [centre_y $pad]
    # across, so that it keeps clear of the stripes of a short device
    via1 $x $y 1
    via2 $x $y
    set half [expr {$gate_line / 2.0}]
    rect metal3 [expr {$x - $half}] $y [expr {$x + $half}] [track_y $net]
    via2 $x [track_y $net]
    land $net $x
    column [expr {$x - $half}] [expr {$x + $half}]
}

# Tap strip beyond a group, in li and met1, with a met1 riser at its left end to the
# body net's track; n taps inside the group's well.
proc tap_strip {net kind x1 x2 top} {
    global riser_width
    set bottom [expr {$top - 0.6}]
    set toward [expr {[track_y $net] > $top ? 0.19 : -0.19}]
    if {$kind eq "n"} {
        rect nsubdiff $x1 $bottom $x2 $top
        rect nsubdiffcont [expr {$x1 + 0.12}] [expr {$bottom + 0.17}] [expr {$x2 - 0.12}] [expr {$top - 0.17}]
    } else {
        rect psubdiff $x1 $bottom $x2 $top
        rect psubdiffcont [expr {$x1 + 0.12}] [expr {$bottom + 0.17}] [expr {$x2 - 0.12}] [expr {$top - 0.17}]
    }
    rect locali [expr {$x1 + 0.04}] [expr {$bottom + 0.13}] [expr {$x2 - 0.04}] [expr {$top - 0.13}]
    rect viali [expr {$x1 + 0.2}] [expr {$bottom + 0.215}] [expr {$x2 - 0.2}] [expr {$top - 0.215}]
    rect metal1 [expr {$x1 + 0.14}] [expr {$bottom + 0.155}] [expr {$x2 - 0.14}] [expr {$top - 0.155}]
    set x [expr {$x1 + 0.14 + $riser_width / 2.0}]
    set y [track_y $net]
    rect metal1 [expr {$x - $riser_width / 2.0}] [expr {$bottom + 0.155}] [expr {$x + $riser_width / 2.0}] [expr {$y + $toward}]
    via1 $x $y
    land $net $x
}

# Place and wire one row from x, with its taps and wells; returns its right end. The line of
# a row is its stripes' top edge, or in the mirrored row their bottom edge.
proc draw_row {index x} {
    global row row_top device_gap group_gap riser_width current flipped
    set current $index
    set top $row_top($index)
    set flip $flipped($index)
    set sign [expr {$flip ? -1 : 1}]
    set groups {}
    set group ""
    set placed {}
    # A marker opens a group and leaves room for its riser.
    foreach entry $row($index) {
        if {[llength $entry] == 1} {
            if {$group ne ""} { lappend groups [list $group $group_left $group_right $group_far] }
            set x [expr {$x + $group_gap}]
            set group $entry
            set group_left $x
            set group_right $x
            set group_far $top
            set x [expr {$x + $riser_width + 0.6}]
            continue
        }
        lassign $entry name type parameters nets
        set geometry [device_geometry $type $parameters]
        lassign [outline $geometry] ox1 oy1 ox2 oy2
        set origin_y [expr {$top - $sign * [origin_depth $type $geometry]}]
        set origin_x [expr {$x - $ox1}]
        place $name $geometry $origin_x $origin_y $flip
        lappend placed [list $name $type $nets $geometry $origin_x $origin_y]
        # the poly resistor keeps 0.7 um from diffusion (poly.9, rpm.3)
        set gap [expr {[string match res_* $type] ? max($device_gap, 0.7) : $device_gap}]
        set x [expr {$x + $ox2 - $ox1 + $gap}]
        if {$group ne ""} {
            set group_right [expr {$x - $gap}]
            # the far edge of the group from the channel: lowest, or highest when mirrored
            set group_far [expr {$flip ? max($group_far, $origin_y - $oy1) : min($group_far, $oy1 + $origin_y)}]
        }
    }
    if {$group ne ""} { lappend groups [list $group $group_left $group_right $group_far] }

    foreach item $placed {
        lassign $item name type nets geometry ox oy
        switch -glob $type {
            res_* { wire_resistor $nets $geometry $ox $oy }
            cap_* { wire_capacitor $nets $geometry $ox $oy }
            default {
                if {$name eq "switch"} {
                    wire_switch $nets $geometry $ox $oy
                } else {
                    wire_mos $nets $geometry $ox $oy
                }
            }
        }
    }

    foreach item $groups {
        lassign $item group left right far
        # tap strip 0.5 um beyond the group, then the well 0.4 um beyond it
        set tap_top [expr {$flip ? $far + 1.1 : $far - 0.5}]
        set well_far [expr {$flip ? $tap_top + 0.4 : $tap_top - 1.0}]
        set well_near [expr {$top + $sign * 0.6}]
        switch $group {
            tap_vss { tap_strip vss p $left $right $tap_top }
            tap_boost_top -
            tap_avdd {
                set net [string range $group 4 end]
                tap_strip $net n $left $right $tap_top
                rect nwell [expr {$left - 0.4}] $well_far [expr {$right + 0.4}] $well_near
            }
        }
    }
    return $x
}

# Risers: met3 from a net's track in the lower channel to its track in the upper one, each
# near its lower-row columns and clear of both rows' met3 columns.
proc draw_risers {} {
    global risers columns gate_line reach
    set half [expr {$gate_line / 2.0}]
    set taken [concat $columns(1) $columns(2)]
    foreach net $risers {
        set xs [concat $reach(1,$net) $reach(2,$net)]
        set want [expr {([tcl::mathfunc::min {*}$reach(1,$net)] + [tcl::mathfunc::max {*}$reach(1,$net)]) / 2.0}]
        set want [expr {min(max($want, [tcl::mathfunc::min {*}$reach(2,$net)]), [tcl::mathfunc::max {*}$reach(2,$net)])}]
        for {set step 0} {$step < 400} {incr step} {
            set x [expr {$want + ($step % 2 ? 1 : -1) * ($step / 2) * 0.05}]
            set clear 1
            foreach c $taken {
                lassign $c x1 x2
                if {$x + $half + 0.3 > $x1 && $x - $half - 0.3 < $x2} { set clear 0; break }
            }
            # and clear of the via pads already on its two tracks
            foreach landed $xs {
                if {abs($x - $landed) < 0.6} { set clear 0; break }
            }
            if {$clear} { break }
        }
        if {!$clear} { fail "no room for the $net riser" }
        set low [track_y $net 1]
        set high [track_y $net 2]
        via2 $x $low
        via2 $x $high
        rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
        land $net $x 1
        land $net $x 2
        lappend taken [list [expr {$x - $half}] [expr {$x + $half}]]
    }
}

# tracks of one channel, each from the first to the last column of its net
proc draw_tracks {index} {
    global tracks track_width reach track_left
    set half [expr {$track_width / 2.0}]
    foreach net $tracks($index) {
        if {![info exists reach($index,$net)]} { fail "nothing lands on the $net track of channel $index" }
        set y [track_y $net $index]
        set left [expr {[tcl::mathfunc::min {*}$reach($index,$net)] - 0.3}]
        set right [expr {[tcl::mathfunc::max {*}$reach($index,$net)] + 0.3}]
        rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
        set track_left($index,$net) $left
    }
}

proc draw {} {
    global row_top channel_base channel_gap tracks track_pitch columns
    set channel_base(1) [expr {$row_top(1) + $channel_gap}]
    set channel_base(2) [expr {[track_y [lindex $tracks(1) end] 1] + $track_pitch}]
    set row_top(2) [expr {[track_y [lindex $tracks(2) end] 2] + $channel_gap}]
    set columns(1) {}
    set columns(2) {}
    draw_row 1 1.0
    draw_row 2 $::row_start(2)
    draw_risers
    draw_tracks 1
    draw_tracks 2
}

# MOS: the two stripes to the channel, the gate across the device in met3
proc wire_mos {nets geometry ox oy} {
    lassign $nets left gate right body
    set stripes [concat [dict get $geometry ndiffc] [dict get $geometry pdiffc]]
    if {[llength $stripes] != 2} { fail "expected two stripes in [dict get $geometry cell]" }
    stub $left [shift [lindex $stripes 0] $ox $oy]
    stub $right [shift [lindex $stripes 1] $ox $oy]
    set pads [dict get $geometry polycont]
    if {[llength $pads] != 1} { fail "expected one gate contact in [dict get $geometry cell]" }
    gate_line $gate [shift [lindex $pads 0] $ox $oy]
}

# Switch: two fingers, the top plate on the shared middle stripe. The generator contacts
# the fingers at opposite ends; a poly bar joins them at the bottom. The middle stripe is
# li with three met1 pads at a sixth, a half and five sixths of its length, joined by a
# narrow met2 strap that leaves downwards to `out`. Against a full met1 stripe this cuts the
# coupling to the outer stripes by a third and adds about 5 ohm (li, one mcon and one via1
# a pad), which the capacitance-only extraction does not see.
proc wire_switch {nets geometry ox oy} {
    global out_x out_bottom
    lassign $nets outer gate middle body
    set stripes [dict get $geometry ndiffc]
    if {[llength $stripes] != 3} { fail "expected three stripes in the switch" }
    lassign [lmap stripe $stripes {shift $stripe $ox $oy}] left centre right
    stub $outer $left
    set x [centre_x $right]
    set y [expr {[lindex $right 3] - 0.3}]
    via1 $x $y
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [track_y $outer]
    land $outer $x

    set pads [lsort -real -index 1 [lmap pad [dict get $geometry polycont] {shift $pad $ox $oy}]]
    lassign $pads low high
    set diffusion [bounds [lmap r [dict get $geometry ndiff] {shift $r $ox $oy}]]
    set bottom [lindex $diffusion 1]
    rect poly [expr {[lindex $low 0] - 0.02}] [expr {$bottom - 0.44}] [expr {[lindex $right 0] - 0.05}] [expr {$bottom - 0.11}]
    # the lower contact is left unwired; its metal alone is under the minimum area
    rect metal1 [lindex $low 0] [expr {[lindex $low 1] - 0.2}] [lindex $low 2] [lindex $low 3]
    set x [centre_x $high]
    rect metal1 [expr {$x - 0.115}] [lindex $high 3] [expr {$x + 0.115}] [expr {[track_y $gate] + 0.19}]
    via1 $x [track_y $gate]
    land $gate $x

    set out_x [centre_x $centre]
    set y1 [lindex $centre 1]
    set length [expr {[lindex $centre 3] - $y1}]
    foreach part {1 3 5} {
        set y [expr {$y1 + $length * $part / 6.0}]
        rect viali [expr {$out_x - 0.085}] [expr {$y - 0.085}] [expr {$out_x + 0.085}] [expr {$y + 0.085}]
        via1 $out_x $y
    }
    set out_bottom 0.0
    rect metal2 [expr {$out_x - 0.08}] $out_bottom [expr {$out_x + 0.08}] $y
    rect metal2 [expr {$out_x - 0.13}] $out_bottom [expr {$out_x + 0.13}] [expr {$out_bottom + 0.4}]
}

# Resistor: the top end to switch_in, the bottom end down to the `in` port.
proc wire_resistor {nets geometry ox oy} {
    global in_x
    lassign $nets top bottom
    set ends [lsort -real -index 1 [lmap r [dict get $geometry xpolycontact] {shift $r $ox $oy}]]
    lassign $ends low high
    set x [centre_x $high]
    rect metal1 [expr {$x - 0.2}] [expr {[lindex $high 3] - 0.3}] [expr {$x + 0.2}] [expr {[track_y $top] + 0.19}]
    via1 $x [track_y $top]
    land $top $x
    set in_x [centre_x $low]
    rect metal1 [expr {$in_x - 0.2}] 0.0 [expr {$in_x + 0.2}] [expr {[lindex $low 1] + 0.3}]
}

# Boost capacitor: a met3 tab from the bottom plate and a met4 tab from the top plate,
# dropped to met3 clear of the plate, both straight up to their tracks.
proc wire_capacitor {nets geometry ox oy} {
    lassign $nets top bottom
    set plate [shift [bounds [dict get $geometry metal3]] $ox $oy]
    set cap [shift [bounds [dict get $geometry mimcap]] $ox $oy]
    set x [expr {[lindex $cap 0] + 1.5}]
    rect metal3 [expr {$x - 0.3}] [lindex $plate 3] [expr {$x + 0.3}] [track_y $bottom]
    via2 $x [track_y $bottom]
    land $bottom $x
    column [expr {$x - 0.3}] [expr {$x + 0.3}]
    set x [expr {[lindex $cap 0] + 4.0}]
    set drop [expr {[lindex $plate 3] + 1.5}]
    rect metal4 [expr {$x - 0.3}] [expr {[lindex $cap 3] - 1.0}] [expr {$x + 0.3}] [expr {$drop + 0.25}]
    via3 $x $drop
    rect metal3 [expr {$x - 0.2}] $drop [expr {$x + 0.2}] [track_y $top]
    via2 $x [track_y $top]
    land $top $x
    column [expr {$x - 0.3}] [expr {$x + 0.3}]
}

if {[catch {
    set cell_dir [file join $out_dir boot_switch]
    file mkdir $cell_dir
    cd $cell_dir
    file delete -force ../boot_switch.gds {*}[glob -nocomplain *.mag]
    drc off
    load boot_switch -silent
    draw

    # ports, in the schematic's order: in out sample avdd vss
    port_label in metal1 $in_x 0.2 1
    port_label out metal2 $out_x 0.2 2
    set index 2
    foreach net {sample avdd vss} {
        port_label $net metal2 [expr {$track_left(1,$net) + 0.2}] [track_y $net 1] [incr index]
    }
    foreach net $tracks(1) {
        if {[lsearch {sample avdd vss} $net] < 0} {
            net_label $net metal2 [expr {$track_left(1,$net) + 0.2}] [track_y $net 1]
        }
    }
    foreach net $tracks(2) {
        if {[lsearch $tracks(1) $net] < 0} {
            net_label $net metal2 [expr {$track_left(2,$net) + 0.2}] [track_y $net 2]
        }
    }

    write_layout
} message]} {
    fail $message
}
puts "boot_switch_layout: wrote [file join $out_dir boot_switch.gds]"
quit -noprompt
