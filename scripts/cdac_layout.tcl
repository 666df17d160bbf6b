# cdac_array layout from the unit map that scripts/cdac_map.py writes

set layout_name cdac
source scripts/layout_common.tcl

set map_path [expr {[info exists env(CDAC_MAP)] ? $env(CDAC_MAP) : "build/layout/cdac_map.txt"}]
set out_dir [expr {[info exists env(CDAC_OUT)] ? $env(CDAC_OUT) : "build/layout"}]

set groups {b9a b9b b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1 bx}

# Unit pitch. Magic wants a MIM at least 1.34 um from another unit's met3, and the
# generator's bottom-plate contact widens met3 by 1.66 um on the right.
set pitch_x 7.0
set pitch_y 5.6
# extra space between the ring and the core, against top-plate coupling to the dummies
set ring_space 3.0

# generator cell, relative to the unit centre
set plate_left -2.93
set plate_right 2.93
set plate_half_height 2.2
# units: top contact 10% wide, centred, so little met4 faces anything but its own plate
set unit_coverage 10
set contact_left -0.915
set contact_right -0.545
# dummies: contact at the east end, next to their bottom contact
set dummy_coverage -10

# bottom-plate tracks under each row, met2
set track_pitch 0.44
set track_slots 9
set track_width 0.28
set via_x 1.74
set jumper_x 0.0
# met1 and met2 wider than 3 um need 0.28 um to their neighbours
set wide_space 0.28

# top plate, met4
set line_width 0.3
set edge_reach 1.6
set dummy_clearance 0.5

# group buses left of the array, met3
set bus_first 4.8
set bus_pitch 0.7
set bus_width 0.4

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc via1 {x y} { square via1 $x $y 0.26 }
proc via2 {x y} { square via2 $x $y 0.28 }

proc expected_units {group} {
    if {[regexp {^b([2-9])[ab]$} $group -> bit]} { return [expr {1 << ($bit - 2)}] }
    return 1
}

proc read_map {path} {
    global groups
    if {![file readable $path]} { fail "no unit map at $path (make layout writes it)" }
    set handle [open $path]
    set grid {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend grid $line
    }
    close $handle

    set columns [llength [lindex $grid 0]]
    foreach name [concat $groups dummy] { set count($name) 0 }
    foreach line $grid {
        if {[llength $line] != $columns} { fail "rows of the map differ in length" }
        foreach name $line {
            if {![info exists count($name)]} { fail "unknown group $name in the map" }
            incr count($name)
        }
    }
    foreach group $groups {
        if {$count($group) != [expected_units $group]} {
            fail "$group has $count($group) units in the map, expected [expected_units $group]"
        }
    }
    set sites [expr {[llength $grid] * $columns}]
    if {$sites != 624} { fail "the map has $sites sites, expected 624" }
    set ring [concat [lindex $grid 0] [lindex $grid end]]
    foreach line $grid { lappend ring [lindex $line 0] [lindex $line end] }
    if {[lsort -unique $ring] ne "dummy"} { fail "the map has no dummy ring" }
    return $grid
}

proc site {row column} { return [lindex $::grid $row $column] }
proc active {row column} {
    if {$row < 0 || $row >= $::rows || $column < 0 || $column >= $::columns} { return 0 }
    return [expr {[site $row $column] ne "dummy"}]
}
proc x_of {column} { return $::column_x($column) }
proc y_of {row} { return $::row_y($row) }
proc bus_x {group} {
    global groups bus_first bus_pitch
    return [expr {[x_of 0] - $bus_first - [lsearch $groups $group] * $bus_pitch}]
}

proc draw {} {
    global groups grid rows columns middle pitch_x pitch_y ring_space
    global plate_left plate_right plate_half_height unit_coverage dummy_coverage contact_left contact_right
    global track_pitch track_slots track_width via_x jumper_x bus_width wide_space
    global line_width edge_reach dummy_clearance
    global column_x row_y

    # unit centres: the left buses start near x = 0, the bottom ring row near y = 4
    set x [expr {$::bus_first + ([llength $groups] - 1) * $::bus_pitch + $bus_width / 2.0 + 0.5}]
    for {set column 0} {$column < $columns} {incr column} {
        if {$column == 1 || $column == $columns - 1} { set x [expr {$x + $ring_space}] }
        set column_x($column) $x
        set x [expr {$x + $pitch_x}]
    }
    set y [expr {4.0 + $plate_half_height}]
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        if {$row == $rows - 2 || $row == 0} { set y [expr {$y + $ring_space}] }
        set row_y($row) $y
        set y [expr {$y + $pitch_y}]
    }

    # units and dummies, each from the kit's generator
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            box values [um [expr {[x_of $column] + $plate_left}]] [um [expr {[y_of $row] - $plate_half_height}]] \
                [um [expr {[x_of $column] + $plate_left}]] [um [expr {[y_of $row] - $plate_half_height}]]
            if {[active $row $column]} {
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_${row}_$column w 4 l 4 ccov $unit_coverage
            } else {
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 dummy_${row}_$column w 4 l 4 ccov $dummy_coverage
            }
        }
    }
    load cdac_array

    # dummies: both plates tied in met4, merged with dummy neighbours in met3
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[active $row $column]} { continue }
            set x [x_of $column]
            set y [y_of $row]
            rect metal4 [expr {$x + 0.9}] [expr {$y - 0.4}] [expr {$x + 2.6}] [expr {$y + 0.4}]
            set right [expr {$column + 1}]
            if {$right < $columns && ![active $row $right]} {
                rect metal3 [expr {$x + $plate_right - 0.1}] [expr {$y - $plate_half_height}] \
                    [expr {[x_of $right] + $plate_left + 0.1}] [expr {$y + $plate_half_height}]
            }
            # none under the top-plate line where it leaves the array
            set below [expr {$row + 1}]
            if {$below < $rows && ![active $below $column] && !($below == $middle && $column == $columns - 1)} {
                rect metal3 [expr {$x + $plate_left}] [expr {[y_of $below] + $plate_half_height - 0.1}] \
                    [expr {$x + $plate_right}] [expr {$y - $plate_half_height + 0.1}]
            }
        }
    }

    # bottom plates: a straight met2 strap for each group in each row, under the plates,
    # out to the group's bus on the left; one via from each unit's plate to its strap
    set half_track [expr {$track_width / 2.0}]
    for {set row 1} {$row < $rows - 1} {incr row} {
        set present {}
        foreach group $groups {
            if {[lsearch [lindex $grid $row] $group] >= 0} { lappend present $group }
        }
        if {[llength $present] > $track_slots} { fail "row $row needs [llength $present] tracks, $track_slots fit" }
        set slot 0
        foreach group $present {
            set ::track($row,$group) [expr {[y_of $row] + ($slot - ($track_slots - 1) / 2.0) * $track_pitch}]
            set reach($group) 0
            incr slot
        }
        for {set column 1} {$column < $columns - 1} {incr column} {
            if {![active $row $column]} { continue }
            set group [site $row $column]
            set x [expr {[x_of $column] + $via_x}]
            via2 $x $::track($row,$group)
            set reach($group) [expr {max($reach($group), $x)}]
        }
        foreach group $present {
            set y $::track($row,$group)
            rect metal2 [expr {[bus_x $group] - 0.2}] [expr {$y - $half_track}] \
                [expr {$reach($group) + 0.2}] [expr {$y + $half_track}]
            via2 [bus_x $group] $y
            lappend ends($group) $y
        }
        unset reach
    }

    # Skirts: met2 under each row gap, on the bottom plate of the unit above it (or below
    # it, next to a dummy). Top-plate fringe over the gaps then lands on a bottom plate,
    # where it is part of a weight, instead of on the substrate. A met1 jumper joins each
    # skirt to its owner's strap.
    set inset [expr {$track_pitch * ($track_slots - 1) / 2.0 + $half_track + $wide_space}]
    for {set row 0} {$row < $rows - 1} {incr row} {
        set below [expr {$row + 1}]
        set high [expr {[y_of $row] - $inset}]
        set low [expr {[y_of $below] + $inset}]
        for {set column 0} {$column < $columns} {incr column} {
            if {[active $row $column]} {
                set owner $row
            } elseif {[active $below $column]} {
                set owner $below
            } else {
                continue
            }
            set x [x_of $column]
            set left [expr {$column == 0 ? $x - $pitch_x / 2.0 : ([x_of [expr {$column - 1}]] + $x) / 2.0}]
            set right [expr {$column == $columns - 1 ? $x + $pitch_x / 2.0 : ([x_of [expr {$column + 1}]] + $x) / 2.0}]
            rect metal2 [expr {$left + $wide_space / 2.0}] $low [expr {$right - $wide_space / 2.0}] $high
            set strap $::track($owner,[site $owner $column])
            set skirt [expr {($high + $low) / 2.0}]
            rect metal1 [expr {$x + $jumper_x - 0.13}] [expr {min($strap, $skirt) - 0.18}] \
                [expr {$x + $jumper_x + 0.13}] [expr {max($strap, $skirt) + 0.18}]
            via1 [expr {$x + $jumper_x}] $strap
            via1 [expr {$x + $jumper_x}] $skirt
        }
    }

    # column-gap fill: met1 under the gap right of each unit, hung from that unit's skirt,
    # for the same reason as the skirts; one for every unit, so that it weighs alike
    for {set row 1} {$row < $rows - 1} {incr row} {
        set top [expr {([y_of [expr {$row - 1}]] + [y_of $row]) / 2.0}]
        set bottom [expr {([y_of [expr {$row + 1}]] + [y_of $row]) / 2.0}]
        for {set column 1} {$column < $columns - 1} {incr column} {
            if {![active $row $column]} { continue }
            set left [expr {[x_of $column] + $plate_right - 0.15}]
            set right [expr {[x_of [expr {$column + 1}]] + $plate_left + 0.15}]
            rect metal1 $left [expr {$bottom + $wide_space / 2.0}] $right [expr {$top - $wide_space / 2.0}]
            via1 [expr {$left + 0.3}] [expr {$bottom + 0.4}]
        }
    }

    # group buses in met3, labelled at their lower ends
    set label_y [expr {[y_of [expr {$rows - 1}]] - $plate_half_height - 1.0}]
    foreach group $groups {
        set x [bus_x $group]
        set top [expr {[tcl::mathfunc::max {*}$ends($group)] + 0.3}]
        rect metal3 [expr {$x - $bus_width / 2.0}] [expr {$label_y - 0.5}] [expr {$x + $bus_width / 2.0}] $top
    }

    # Top plate: a met4 tooth down each column over the unit contacts, and a met4 line
    # along every row gap between two units, which the middle one continues out of the
    # array on the right. Lines in every gap give each unit the same neighbours, so none
    # gains weight from the route out; lines side by side also keep each other's fringe
    # off the substrate, where Magic sends the fringe of a met4 edge that faces no met4.
    for {set column 1} {$column < $columns - 1} {incr column} {
        set highest $middle
        set lowest [expr {$middle - 1}]
        for {set row 1} {$row < $rows - 1} {incr row} {
            if {![active $row $column]} { continue }
            set highest [expr {min($highest, $row)}]
            set lowest [expr {max($lowest, $row)}]
        }
        set x [x_of $column]
        rect metal4 [expr {$x + $contact_left}] [y_of $lowest] [expr {$x + $contact_right}] [y_of $highest]
    }
    for {set row 1} {$row < $rows - 2} {incr row} {
        set below [expr {$row + 1}]
        set first ""
        for {set column 1} {$column < $columns - 1} {incr column} {
            if {![active $row $column] || ![active $below $column]} { continue }
            if {$first eq ""} { set first $column }
            set last $column
        }
        set y [expr {([y_of $row] + [y_of $below]) / 2.0}]
        # past the outer units, as if the row went on, but short of the dummies
        set left [expr {max([x_of $first] + $plate_left - $edge_reach, [x_of [expr {$first - 1}]] + $plate_right + $dummy_clearance)}]
        set right [expr {min([x_of $last] + $plate_right + $edge_reach, [x_of [expr {$last + 1}]] + $plate_left - $dummy_clearance)}]
        if {$below == $middle} {
            set right [expr {[x_of [expr {$columns - 1}]] + $plate_right + 1.0}]
            set exit_x $right
            set exit_y $y
        }
        rect metal4 $left [expr {$y - $line_width / 2.0}] $right [expr {$y + $line_width / 2.0}]
    }

    # ports, in the schematic's order
    set index 0
    port_label top metal4 [expr {$exit_x - 0.3}] $exit_y [incr index]
    foreach group $groups {
        port_label $group metal3 [bus_x $group] $label_y [incr index]
    }
    port_label vss metal3 [expr {([x_of 0] + [x_of 1]) / 2.0}] [y_of [expr {$rows - 1}]] [incr index]
}

if {[catch {
    set grid [read_map $map_path]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set middle [expr {$rows / 2}]

    file mkdir $out_dir
    cd $out_dir
    file delete -force cdac_array.gds {*}[glob -nocomplain *.mag]
    drc off
    load cdac_array -silent
    draw

    select top cell
    set size [box size]
    puts "cdac_layout: [expr {[lindex $size 0] / 200.0}] um x [expr {[lindex $size 1] / 200.0}] um"

    # Met5 keep-out over the whole cell, top-plate port included: met5 over the array
    # loads the top plate (doc/blocks/cdac_layout.md). Written to GDS as the met5 fill
    # block and to LEF as a met5 obstruction.
    set bounds [box values]
    tech unlock obsm5
    paint obsm5
    select top cell
    if {[box values] ne $bounds} { fail "the keep-out changed the cell bounds from $bounds to [box values]" }
    foreach cell [cellname list allcells] {
        if {$cell ne "(UNNAMED)"} { writeall force $cell }
    }
    gds write cdac_array.gds
    lef write cdac_array.lef
} message]} {
    fail $message
}
puts "cdac_layout: wrote [file join $out_dir cdac_array.gds]"
quit -noprompt
