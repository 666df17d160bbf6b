# boot_switch: gate to top-plate stress on fast input steps

The switch gate is boosted from the input side, to about vin + 0.94 AVDD. The top plate
(15 to 20.6 pF) cannot follow a fast input step, so with a stiff source the whole step
appeared between the input and the top plate, and the gate sat up to 1.2 V further above
the top plate than the boost voltage. The boot bench's full-scale steps (VCM +/- 0.6 V,
1 ns edges) at ff_hot gave these figures for the first cell (longest time above 1.98 V
plus 10 mV, peak):

| Case | Source | Time | Peak |
|---|---|---|---|
| step up while tracking | 0 ohm | 8.5 ns | 2.87 V |
| first track, top plate 1.2 V below the input | 0 ohm | 8.0 ns | 2.95 V |
| step up while tracking | 100 ohm | 9.5 ns | 2.60 V |
| first track, top plate 1.2 V below the input | 100 ohm | 8.9 ns | 2.65 V |
| 1.2 V step while tracking | 1 kohm | 8.1 ns | 2.05 V |

A kit resistor (res_high_po, 450 ohm at ff_hot) now sits between the pin and the channel,
and the boost bottom plate follows the channel's own input end. While the top plate lags,
the resistor takes about seven eighths of the difference, so the gate stays within the boost
voltage plus an eighth of the step of the top plate. The switch was widened from 5 to 15 um
to keep the cell's Ron at 650 ohm at ss_cold (1 kohm allowed); the boost falls from 0.94 to
0.9 AVDD with the larger gate. Gate to top plate now peaks at 1.92 V at ff_hot, at any
source impedance from 0 ohm up, and the longest time above the count level is 0.26 ns
(a logic node at the start of track).

Letting the boost bottom plate follow the lower of the two channel ends was considered
first. A selector made of transistors decides only once the ends differ by about a
threshold (0.4 to 0.6 V with body effect), while the boost leaves only 0.1 to 0.2 V of
margin to 1.98 V at ff_hot, so it would have needed a much lower boost.

## Counting

At ff_hot the supply is 1.98 V, so every rail-driven pair of the cell sits exactly at the
limit. Coupling from a slewing neighbour keeps such pairs microvolts past it for as long
as the neighbour moves, and the `sample` pin stays 0.3 mV above the rail for 150 ns after
the kit buffer's edge. The bench therefore counts a pair while it exceeds 1.98 V by more
than 10 mV, and prints the count at 1 mV beside it (overstress_strict_ns, not judged).
At 1 mV the count is 1.0 ns at ff_hot, the gate node held 2 mV below ground for the 1 ns
of an input edge in hold (see boot_switch-hold-kick.md). Bulk terminals are not counted: the gate of a
boosted NMOS sits up to 3.4 V above the substrate, but its oxide sees the channel.
