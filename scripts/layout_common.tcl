# helpers of the Magic layout scripts; the caller sets layout_name first

proc fail {message} {
    puts stderr "${::layout_name}_layout: $message"
    exit 1
}

proc um {value} { return "[format %.3f $value]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc port_label {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

proc net_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# every cell's .mag in the working folder, the GDS one level up
proc write_layout {} {
    select top cell
    set size [box size]
    puts "${::layout_name}_layout: [expr {[lindex $size 0] / 200.0}] um x [expr {[lindex $size 1] / 200.0}] um"
    foreach cell [cellname list allcells] {
        if {$cell ne "(UNNAMED)"} { writeall force $cell }
    }
    gds write ../${::layout_name}.gds
}
