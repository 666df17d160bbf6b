# Sampling switch

The sampling switch connects an input pin to its CDAC top plate while `sample` is high and
holds the top plate while it is low. It is a bootstrapped NMOS, 15 um / 0.15 um in two
fingers, in `cells/boot_switch.spice`, one subcircuit of kit devices. Each side of the macro
has one.

## Design

While the switch holds, the 300 fF boost capacitor (cap_mim_m3_1, 12 um x 12 um) is charged
to AVDD: xcharge_top ties its top plate to avdd and xcharge_bottom grounds its bottom plate.
When `sample` rises, a transmission gate (xfeed_n, xfeed_p) feeds the channel's input end
to the bottom plate through xinput, xpgate_start pulls pgate down to the bottom plate, and
xgate passes the boosted top plate to the switch gate. The gate then sits at about
vin + 0.9 AVDD and follows the input. xinput has its gate on the boosted gate node, so the
turn-on times itself.

The gate is boosted from the input side. A res_high_po of 450 ohm at ff_hot lies between the
pin and the channel, and the bottom plate follows the channel's end of it. While the top
plate lags a fast input step, the resistor takes about seven eighths of the step, so the
gate stays within 1.98 V of the top plate at any source impedance.

The hold edge runs in a fixed order inside the cell:

1. `sample` falls and xinvert lifts sample_bar at once, which cuts the pin off through the
   transmission gate.
2. After the delay of xdelay and its 3.5 fF PMOS capacitor, sample_late falls and hold_late
   rises (a NOR of `sample` and sample_late). xcharge_bottom grounds the bottom plate and
   xfeed_clear clears the feed node.
3. After the delay of xlate_bar and its two 3.5 fF capacitors, hold_late_bar falls,
   xpgate_up lifts pgate, xgate turns off and xrelease releases the gate into the grounded
   bottom plate.

Cutting the pin first keeps the input source from discharging the gate, which made a
signal-dependent pedestal; releasing the gate into the bottom plate keeps every device
within the boost voltage. The project's design notes on the switch tell the history of
each choice.

## Ports

| Port | Direction | Description |
|---|---|---|
| in | in | input pin (INP or INN), through the series resistor |
| out | inout | CDAC top plate |
| sample | in | high to track, low to hold; from a kit buffer on the logic supply |
| avdd | supply | AVDD |
| vss | supply | ground and substrate |

## Devices

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| xswitch | nfet_01v8 | 15 / 0.15, 2 fingers | sampling switch, top plate on the shared middle diffusion |
| xseries | res_high_po | 1.41 / 1 | 450 ohm in series with the pin |
| xboost | cap_mim_m3_1 | 12 x 12 | boost capacitor, 300 fF |
| xcharge_top | pfet_01v8_hvt | 1 / 0.5 | recharges the boost top plate from avdd in hold, body on boost_top |
| xcharge_bottom | nfet_01v8 | 4 / 0.15 | grounds the boost bottom plate in hold |
| xfeed_n, xfeed_p | nfet_01v8, pfet_01v8 | 1 / 0.15 | transmission gate from the channel's input end |
| xinput | nfet_01v8 | 1 / 0.15 | feeds the bottom plate, gate on the boosted gate |
| xfeed_clear | nfet_01v8 | 0.42 / 0.15 | clears the feed node in hold |
| xgate | pfet_01v8_hvt | 2 / 0.15 | passes the boosted plate to the gate, body on boost_top |
| xpgate_up | pfet_01v8_hvt | 1 / 0.15 | lifts pgate at the hold edge |
| xpgate_start | nfet_01v8 | 1 / 0.15 | pulls pgate down when track starts |
| xpgate_follow | nfet_01v8 | 0.42 / 1 | keeps pgate at the bottom plate in track |
| xrelease | nfet_01v8 | 4 / 0.15 | releases the gate into the grounded bottom plate |
| xinvert_p, xinvert_n | pfet_01v8_hvt, nfet_01v8 | 0.84, 0.42 / 0.15 | sample_bar |
| xdelay_p, xdelay_n, xdelay_cap | pfet_01v8_hvt, nfet_01v8, pfet_01v8_hvt | 0.42 / 0.15, 0.84 / 0.5 | sample_late, delay after the cut |
| xlate_p1, xlate_p2, xlate_n1, xlate_n2 | pfet_01v8_hvt, nfet_01v8 | 0.42 / 0.15 (xlate_n1 0.42 / 0.5) | hold_late, a NOR of sample and sample_late |
| xlate_bar_p, xlate_bar_n, xlate_bar_cap1, xlate_bar_cap2 | pfet_01v8_hvt, nfet_01v8, pfet_01v8_hvt | 0.42 / 0.15, 0.84 / 0.5 | hold_late_bar, delay before pgate rises |

## Layout

![boot_switch layout](boot_switch_layout.png)

`scripts/boot_switch_layout.tcl` draws the cell in Magic from the kit's device generators and
`make build/layout/boot_switch.gds` runs it; the .mag views are in build/layout/boot_switch.
The devices stand in two rows with two channels of met2 tracks between them, one track a net
in each channel, each only as long as its net needs.

The lower row holds everything on the boosted nets. From the left: the series resistor, the
switch, the n-well of xfeed_p and xpgate_up (tapped to avdd), the NMOS of the feed and the
gate transfer over a substrate tap, the n-well of xgate and xcharge_top (tapped to
boost_top, 15.8 um from the avdd well) and the boost capacitor. Its devices' sources and drains
go up in met1 to the lower channel, their gates come out at the bottom and go up in met3,
and the capacitor's plates reach their tracks through a met3 tab and a met4 tab dropped to
met3. The upper row is mirrored: the hold-edge chain (xinvert, xdelay, xlate, xlate_bar)
with its NMOS over a substrate tap on the left and its PMOS in an avdd well on the right,
gates at the top, sources and drains down to the upper channel. The six nets of both rows
(sample, sample_bar, hold_late, hold_late_bar, avdd, vss) cross between the channels in
short met3 risers. In each channel the nets that swing the same way at the hold edge lie
side by side.

The switch keeps the top plate on its middle diffusion, as the schematic's junction areas
say. The middle stripe is li with three met1 pads, at a sixth, a half and five sixths of its
length, joined by a 0.16 um met2 strap that leaves downwards straight to the `out` port at
the cell's lower edge and meets no track; the outer stripes keep their full met1. From the
channel to the port the top plate has about 15 ohm (li at 12.8 ohm/sq, one mcon of 9.3 ohm
and one via1 of 4.5 ohm a pad, met2 at 0.125 ohm/sq, the values of Magic's sky130A tech
file), about 5 ohm more than the first floorplan's full met1 stripe; the capacitance-only
extraction does not see it, and it is under 1 % of the 581 ohm on-resistance. The generator
contacts the two fingers' gates at opposite ends at this length, so a poly bar joins them
below the device. `in` leaves the resistor's lower end the same way, 2 um to the left of
`out`.

| Check | Result |
|---|---|
| size | 48.29 um x 30.04 um, 1,457 um^2 (first floorplan 71.36 um x 22.39 um, 1,598 um^2) |
| DRC, KLayout and Magic | no violation |
| LVS, netgen | match, 27 devices, 5 ports |

## Results

The configuration signoff/boot_switch.toml judges the extracted switch alone with the boot
bench, which drives its pins from bench sources and a kit buffer. `signoff run
signoff/boot_switch.toml -j 3` ends in SIGNOFF PASS. The figures below are from that run
(build/signoff/boot_switch/spec/boot), and the CI run of 0ce28a2 printed the same; the
schematic column of each figure is from `signoff
sim signoff/boot_switch.toml boot --corner tt,ss_cold,ff_hot --schematic -j 3`.

| Figure | Limit | tt | ss_cold | ff_hot | Schematic, tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| switch_stress: longest time above 1.98 V + 10 mV (ns) | at most 1 | 0 | 0 | 0.583 | 0.080 / 0 / 0.292 |
| peak across a device pair (V) | | 1.892 | 1.746 | 2.072 | 2.063 / 1.827 / 2.278 |
| longest time above 1.98 V + 1 mV (ns), not judged | | 0 | 0 | 1.99 | 0.086 / 0 / 1.00 |
| on-resistance, worst of 0.2 to 1.6 V, series resistor included (ohm) | | 581 | 663 | 515 | 575 / 651 / 512 |
| top-plate capacitance in hold, top plate at 0.47 V (fF) | | 11.6 | 12.2 | 10.9 | 8.7 / 9.2 / 8.0 |
| the same at mid-rail (fF) | | 10.7 | 11.4 | 10.1 | 7.9 / 8.5 / 7.3 |
| settling of a 1.2 V step to 0.1 mV (ns) | | 261 | 307 | 223 | 260 / 304 / 222 |
| hold drift over 11 us (uV) | | 2.43 | 2.13 | 2.85 | 0.56 / 1.27 / 1.51 |
| pedestal spread over 0.39 to 1.59 V (mV) | | 0.102 | 0.097 | 0.122 | 0.078 / 0.079 / 0.089 |
| energy per sample from avdd (fJ) | | 503 | 403 | 609 | 232 / 181 / 289 |
| avdd current in hold (nA) | | 0.025 | 0.017 | 0.097 | the same |
| cold-start error after the first track (mV) | | 1.7e-5 | 1.7e-5 | 7.3e-5 | 1.5e-5 / 1.5e-5 / 7.2e-5 |

The stress row holds at every corner. At tt and ss_cold the highest pair is xinvert_p (avdd
to sample_bar), under the limit. At ff_hot the longest count, 0.583 ns, is the `sample` pin
against vss at xlate_n1 in a pedestal case: the pin is driven by the extracted kit buffer
from the 1.98 V logic supply and goes just over 1.99 V. The highest peak,
2.072 V, is across xinput (boost_bottom to gate) in a full-scale step down.

The energy per sample is 503 fJ at tt against 613 fJ on the first floorplan and 232 fJ on
the schematic. The wiring of the hold-edge chain carries most of what is left: on the energy
case alone, removing the wiring capacitors of sample_bar, sample_late, hold_late and
hold_late_bar takes the charge from avdd from 280 fC to 166 fC, and removing every wiring
capacitor takes it to 129 fC, the schematic's. Each femtofarad on those nets costs 3 to
6 fC, more than its own swing, because the minimum-size chain slows and xpgate_up fights
xpgate_start longer at the start of track (the note "boot_switch: energy of the hold-edge
chain's wiring" has the figures). At 62.5 kS/s 503 fJ is 31 nW for each switch.

The top-plate capacitance is 3.6 fF over the estimate of 8.0 fF at ff_hot (10.9 fF drawn).
The coupling from the middle stripe to the outer ones is 1.57 fF against 2.34 fF on the
first floorplan; the rest is the stripes' li side by side at the generator's 0.48 um pitch,
0.74 fF to ground, 0.21 fF to the gate and a middle diffusion a little larger than the
schematic's (the note "boot_switch: top-plate capacitance of the drawn switch"). In the
macro each top plate carries the switch's part with the extracted array's 9.7 fF, the drawn
comparator's 5.9 fF and the 2.4 fF route, 28 to 29 fF in all against the architecture's
20 fF (top_plate bench of signoff/neve_sar.toml; the row top_plate_parasitic stands in
signoff/pending).
