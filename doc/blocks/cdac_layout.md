# CDAC array layout

The drawn core of NEVE-SAR is cdac_array, one side of the split DAC: 512 units of
cap_mim_m3_1 (4 um x 4 um) and 112 dummies on a 26 x 24 grid. `scripts/cdac_layout.tcl`
draws it in Magic from the unit map of `scripts/cdac_map.py`, the same map that writes
`cells/cdac_array.spice`, so layout and netlist cannot drift apart. `make layout` writes
build/layout/cdac_array.gds and the .mag views; no GDS is committed.

![cdac_array layout](cdac_layout.png)

## Floorplan

Every site is one instance of the kit's generator (`magic::gencell
sky130::sky130_fd_pr__cap_mim_m3_1`, w 4, l 4), placed at a pitch of 7.0 um across and
5.6 um down. The map is common-centroid with a ring of dummies all round and 2 x 2 dummies
in the core's corners; the script stops if any group has the wrong count of units, if the
map has other than 624 sites, or if the ring is not all dummies. The cell is 201.8 um x
140.7 um (28,397 um^2 from signoff's LVS).

| Layer | Use |
|---|---|
| met3 | bottom plates (the generator's), dummies merged with their dummy neighbours, group buses left of the array |
| capm, via3 | the generator's top plates and contacts |
| met4 | top plate: a tooth down each column over the unit contacts, a line along every row gap, the middle line continued out on the right |
| met2 | one straight strap for each group in each row, under the bottom plates; skirts under the row gaps |
| met1 | jumpers from skirts to straps, fill under the column gaps |

## Straps and shields

Each unit's bottom plate drops through one via2 to the strap of its group, which runs
straight along its row to the group's met3 bus on the left. A row carries at most nine
straps, all under met3 bottom plates, so no strap sees the top plate's met4. The buses lie
left of the array and the top plate leaves on the right, so no bottom-plate group crosses
under a top-plate wire.

Where the met4 lines cross the row gaps there is no met3 to shield them, so each gap
carries a met2 skirt tied to the bottom plate of the unit above it (below it next to a
dummy), and each column gap a met1 fill tied to the unit on its left. The fringe of the
top-plate lines then lands on bottom plates, as a small part of every unit's weight, and
not on the substrate, where it would be a parasitic to a fixed node. The met4 lines sit in
every row gap, not only where the route needs them, so every unit has the same
neighbours.

Dummies have both plates on vss: the top contact is tied down in met4 at the east end of
each dummy, next to its bottom-plate contact.

## Met5 keep-out

Nothing may run on met5 over the array. The top plate is capm under met4 lines with nothing
above them, so a met5 strap or shield laid over the cell at integration would couple straight
to the top plate, a parasitic to a fixed node on one side of the DAC only. The script paints
the kit's met5 obstruction (obsm5) over the whole cell, top-plate port included; the GDS
carries it as the met5 fill block (117/4) and the LEF as an OBS rectangle on met5.
`scripts/cdac_keepout.py` checks after every `make layout` that both cover the cell, and
tests/test_cdac_layout.py builds a copy of the script with the keep-out left out (a planted
patch) and checks that it is caught. The route from the top port to the comparator and the
switches is not drawn yet; the keep-out has to extend over it in the macro's floorplan.

`make met5-cost` (scripts/cdac_met5_cost.py) shows what the keep-out avoids: it flattens the
array, extracts it twice in Magic (capacitance only, no threshold), once as drawn and once
with a met5 plane over the whole cell, and compares the top plate's loads.

| Figure (`make met5-cost` on commit cb283cd, nominal extraction) | As drawn | Met5 plane over the cell |
|---|---|---|
| top plate to the bottom-plate groups, units included | 18.49 pF | 18.49 pF |
| top plate to fixed nodes (vss, substrate, plane) | 9.7 fF | 637.4 fF |
| top plate to the plane alone | | 627.7 fF |
| gain change of that side | | 3.39 % |
| code error at 7/8 of full scale, that side alone | | 15.2 LSB |

The plane couples to the met4 lines and, through the gaps between them, to the capm top
plates themselves, so the load is about two and a half times the met4-area estimate of the
design review (about 245 fF). It would be a gain error on one side of the split DAC,
several times the specification's 2 LSB on the DC rows, and a mismatch draw of the array
alone would not show it.

## Ports

| Port | Layer | Place |
|---|---|---|
| top | met4 | right edge, middle row gap |
| b9a to bx | met3 | lower ends of the group buses, left of the array |
| vss | met3 | dummy ring, lower left |

## Results

| Figure | Value | Run |
|---|---|---|
| DRC (KLayout and Magic) | no violation | `signoff run signoff/cdac_array.toml` |
| LVS (netgen) | 624 devices and 20 ports match | same |
| msb_dnl over 20 draws, extracted, bench sources on the pins | 0.046 to 0.101 LSB (limit 0.8) | same, tt samples |
| top-plate capacitance to fixed nodes, array alone, each side | 9.7 fF | same, cdac_dnl bench at tt |
| layout fault, one bx unit on the b2b strap | caught by LVS | same, faults check |
| met5 keep-out over the cell, GDS and LEF | present | `make layout` (scripts/cdac_keepout.py), tests/test_cdac_layout.py |

The 9.7 fF is the extracted array's part of the architecture's 20 fF budget for each top
plate. The rest belongs to the comparator input (5.9 fF drawn), the sampling switch in hold
(10 to 11 fF drawn) and the route from the array's top port to the comparator and the two
switches. That route is taken as 30 um of 0.3 um met4, about 2.4 fF from Magic's met4 area
and fringe capacitance, and the whole-circuit benches carry it as a capacitor in
sar_analog. The top_plate bench of signoff/neve_sar.toml adds the parts up on the extracted
blocks: 28 to 29 fF in the CI run of 0ce28a2, over the budget (row top_plate_parasitic, in signoff/pending); the DC
rows are met with it.
