# cdac_array flattened and extracted, with or without a met5 plane over the whole cell

set gds_path $env(CDAC_GDS)
set out_dir $env(CDAC_OUT)
set with_plane $env(CDAC_PLANE)

proc fail {message} {
    puts stderr "cdac_met5_plane: $message"
    exit 1
}

if {[catch {
    crashbackups stop
    drc off
    file mkdir $out_dir
    cd $out_dir
    gds read $gds_path
    if {[lsearch -exact [cellname list allcells] cdac_array] < 0} { fail "no cell cdac_array in $gds_path" }
    load cdac_array
    select top cell
    expand
    flatten cdac_flat
    load cdac_flat
    select top cell
    set bounds [box values]
    # The keep-out is an obstruction, which extraction ignores; the plane is real met5.
    if {$with_plane} {
        paint metal5
        label plane c metal5
        select top cell
        if {[box values] ne $bounds} { fail "the plane changed the cell bounds" }
    }
    extract no resistance
    extract do aliases
    extract all
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice -o cdac_flat.spice
} message]} {
    fail $message
}
quit -noprompt
