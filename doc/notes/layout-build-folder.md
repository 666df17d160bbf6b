# Layout scripts sharing build/layout

## Cause
scripts/cdac_layout.tcl emptied build/layout of every .mag and .gds before drawing. With the
comparator and the switch drawn into the same folder, `make -B` of the array (as its layout
fault's build did) would have deleted their GDS, and their generator cells, which Magic
names by a hash of their parameters, could have clashed with the array's.

## Fix
The array's script deletes only its own GDS and the .mag files of build/layout; the
comparator and the switch keep their .mag files in build/layout/comparator and
build/layout/boot_switch and write their GDS one level up. The array's fault now remakes
only the array's GDS.
