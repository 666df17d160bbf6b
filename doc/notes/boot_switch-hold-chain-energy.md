# boot_switch: energy of the hold-edge chain's wiring

The first floorplan, one row of devices under one channel of tracks, took 613 fJ a sample
from avdd at tt against 232 fJ on the schematic (boot bench, extracted). The boosted nets
were expected to carry the difference. They carry little of it: the wiring of the hold-edge
chain (sample_bar, sample_late, hold_late, hold_late_bar) carries most.

The figures below are the charge from avdd from 0.4 to 4.5 us on the energy case of the boot
bench alone, at tt, run with ngspice on the extracted netlist with chosen wiring capacitors
removed (scratch decks under build/, not kept in the tree). The layout is a two-row variant with the upper row
not mirrored, the upper channel above it, and long risers across it.

| Wiring capacitors removed | Charge (fC) |
|---|---|
| none | 306 |
| all | 129, the schematic's |
| hold_late | 236 |
| hold_late_bar | 258 |
| sample_late | 269 |
| sample_bar | 273 |
| the four chain nets | 166 |
| gate, boost_top, boost_bottom, pgate and feed together | 262 |

hold_late carried 17 fF of wiring and cost 70 fC, about 4 fC a femtofarad, twice its own
swing. The chain is minimum-size and its delays are set by small PMOS capacitors, so wiring
slows each edge and makes the crowbar currents longer. On the final floorplan xpgate_up
passes 64 fC at the start of track, against 26 fC with the chain's wiring removed: it holds
pgate up against xpgate_start until hold_late_bar rises. xinvert_p passes 28 fC against 5 fC
at the hold edge, xlate_p1 37 against 16, xdelay_p and xlate_bar_p 26 and 25 against 7 and
11 at the start of track. The boost capacitor's own plate capacitances (14 fF between the
plates, 7.7 fF and 5.7 fF to ground) cost nothing: removing them changes the charge by
under 1 fC.

The fix was to put the chain on top of the gates it drives. The final floorplan mirrors the
upper row so that both channels lie between the rows and the six shared nets cross in short
risers, and orders each channel so that nets swinging the same way at the hold edge lie
together. The chain's four nets carry 37 fF of wiring, against 48 fF on the
unmirrored two-row variant.

| Floorplan, boot bench at tt | Energy per sample (fJ) |
|---|---|
| one row, one channel | 613 |
| two rows, upper channel above the upper row | 565 |
| the same, channel tracks reordered | 550 |
| the same, track pitch 0.8 um instead of 0.6 um | 554 |
| upper row mirrored, both channels between the rows (kept) | 503 |

The mirrored floorplan's charge is 280 fC; 166 fC without the chain's wiring and 129 fC
without any wiring. Two more orders of the upper row gave 281 fC (each stage's PMOS and NMOS
facing across the well boundary) and 275 fC (the two hold_late_bar capacitors moved to the
lower avdd well, with a DRC error left), so neither was kept. Bringing the energy near the
schematic's needs the chain's nets under about 15 fF of wiring: the chain and the four gates
it drives in the lower row (xfeed_p, xpgate_up, xfeed_clear, xcharge_bottom) in one pair of
wells, or stronger chain devices, which is a change to the schematic.
