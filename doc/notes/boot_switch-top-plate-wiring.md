# boot_switch: top-plate capacitance of the drawn switch

The estimate of 8.0 fF on the top plate came from the schematic's junction areas (the note
"boot_switch: top-plate capacitance of the wider switch"). The drawn switch has 12.0 fF at
tt with the top plate at 0.47 V (boot bench, extracted). Its three source and drain stripes
are 7.5 um of met1 and li side by side, and the middle one, the top plate, couples 2.3 fF to
the two outer ones (switch_in). The middle diffusion is also a little larger than the
schematic says (2.48 against 2.18 um^2).

A middle stripe of li alone, contacted to met1 at its lower end, took the coupling to 1.2 fF
and the top plate to 10.8 fF at tt. It was not kept. The li stripe adds about 190 ohm in
series with the channel (12.8 ohm/sq in Magic's sky130A tech file, 44 squares fed along
their length, a third of their 565 ohm), and the capacitance-only extraction would hide it
from every bench. A contact at the middle of the stripe would cut that to about 47 ohm and
is the next step.

The second floorplan keeps the middle stripe in li and contacts it at three points instead
of one: a met1 pad at a sixth, a half and five sixths of its length, each with one mcon and
one via1, joined by a 0.16 um met2 strap that leaves downwards to `out`. The outer stripes
keep their full met1. The coupling to switch_in is 1.57 fF against 2.34 fF (the pads and
the strap keep it above the 1.2 fF of the single contact at the end), and the top
plate carries 11.6 fF at tt with the top plate at 0.47 V (boot bench, extracted, from
`signoff run signoff/boot_switch.toml -j 3`). From the channel to the port the top plate has
about 15 ohm, 5 ohm more than the full met1 stripe: each pad gathers 2.46 um of li fed from
its middle (5 ohm for the three), one mcon of 9.3 ohm and one via1 of 4.5 ohm a pad, and the
strap at 0.125 ohm/sq (Magic's sky130A tech file).

The top plate cannot come near the 8.0 fF estimate in this switch. 1.57 fF remains between
the li stripes at the generator's 0.48 um pitch, with the outer stripes' met1 beside them;
pulling that met1 back would put the outer stripes' li in series with the channel, about
65 ohm for met1 on the top third only. A middle diffusion of 2.48 um^2 against the
schematic's 2.18 um^2 adds about 0.3 fF, and the strap and pads 0.74 fF to ground and 0.21 fF
to the gate.

