# CDAC and sampling switch

Each side of the converter is a top plate sampled through a bootstrapped switch and a
split array of 512 MIM units, whose bottom plates are driven between VREF and VSS by 18
inverters. The up array sits on top_n and the down array on top_p. Everything here is
schematic; the array is not drawn yet.

## Array (cdac_array)

One instance of sky130_fd_pr__cap_mim_m3_1 (w = 4, l = 4) per unit, top plate (c0) on
`top`, bottom plate (c1) on its group. Dummy units have both plates on `vss`.

| Port | Units | Port | Units |
|---|---|---|---|
| top | all 512 | b5a, b5b | 8 each |
| b9a, b9b | 128 each | b4a, b4b | 4 each |
| b8a, b8b | 64 each | b3a, b3b | 2 each |
| b7a, b7b | 32 each | b2a, b2b | 1 each |
| b6a, b6b | 16 each | b1, bx | 1 each |
| vss | dummies | | |

The netlist is generated, and must not be edited by hand:

    python3 scripts/cdac_map.py --spice cells/cdac_array.spice

`unit_map()` in that script returns the grid of group names that the layout script will
use. The core is 22 rows by 24 columns; its four 2 x 2 corners are dummies, which leaves
exactly 512 active cells, and a ring of dummies goes all round (24 x 26 in all). Cells are
taken in point-symmetric pairs, nearest the centre first, and dealt to the groups by
largest remainder, so every group spreads evenly from the centre outwards and every group
of two or more units has its centroid exactly on the centre. The four single units (b2a,
b2b, b1 and bx) hold the four centre cells and so sit half a pitch off centre in both
axes; no grid can centre them. `python3 scripts/cdac_map.py --show` prints the map.
tests/test_cdac_map.py checks the counts, the centroids (within half a pitch in each axis,
exact for every group of more than one unit), the dummy ring and that the committed
netlist matches the script.

### Unit capacitor in the kit model

Measured by AC current in plain ngspice with the model files that signoff includes:

| Capacitor corner | Unit |
|---|---|
| nominal | 34.44 fF |
| cap low (ff_hot) | 29.27 fF |
| cap high (ss_cold) | 40.18 fF |

The model carries mismatch on its area term (`sw_mm_cmim` = 4.7e-3 um, divided by the
square root of the area). signoff's `--samples` runs set MC_MM_SWITCH = 1 with a seed per
sample, and 300 units drawn that way give a sigma of 0.10 to 0.12% of a unit (three
seeds), which is the 0.11% that the formula gives for a 4.15 um square.

## Drivers (cdac_driver)

Eighteen inverters between `vref` and `vss`; `out_k` is at VREF while `in_k` is low. The
inputs come from kit cells on AVDD, so a high input puts the PMOS gate 0.42 to 0.78 V above
its source and the PMOS is off hard without hvt. Leakage in the parked state comes from
the NMOS of channels at VREF, so every NMOS has L = 0.5. The PMOS has only VREF of gate
drive and sets the settling time.

| Channels | Group | PMOS W/L | NMOS W/L |
|---|---|---|---|
| in0/out0, in1/out1 | b9a, b9b | 6 / 0.15 | 2 / 0.5 |
| in2/out2, in3/out3 | b8a, b8b | 3 / 0.15 | 1 / 0.5 |
| in4/out4, in5/out5 | b7a, b7b | 1.5 / 0.15 | 0.5 / 0.5 |
| in6/out6, in7/out7 | b6a, b6b | 0.75 / 0.15 | 0.42 / 0.5 |
| in8 to in15 | b5a to b2b | 0.42 / 0.15 | 0.42 / 0.5 |
| in16/out16 | b1 | 0.42 / 0.15 | 0.42 / 0.5 |
| in17/out17 | bx (LSB up, DIR down) | 0.42 / 0.15 | 0.42 / 0.5 |

Ports: `in0 .. in17 out0 .. out17 vref vss`.

## Sampling switch (boot_switch)

Ports: `in out sample avdd vss`; `sample` high tracks, and `sample` stays low while the
converter is idle, so the boost capacitor recharges whenever the switch is off. The main
switch is nfet_01v8, W = 15 in two fingers, L = 0.15, and its gate is bootstrapped from a
300 fF MIM boost capacitor (the usual Abo-Gray bootstrap, the choice also made in Energy
Efficient SAR ADC with Resolution Enhancement for Sensor Signals, Ch. 7.6). While `sample`
is low, xcharge_top and xcharge_bottom charge the capacitor to AVDD, and the switch gate is
tied to the grounded bottom plate through xrelease. When `sample` rises, xpgate_start pulls
the gate of the PMOS transfer device xgate down, xgate joins the capacitor to the switch
gate, and xinput lifts the bottom plate to the channel's input end, so the gate sits at
about vin + 0.9 AVDD.

The pin reaches the channel through xseries, a res_high_po of 450 ohm at ff_hot (510 at tt,
570 at ss_cold), about seven times the channel's own resistance. The top plate (15 to
20.6 pF) cannot follow a fast input step, and without the resistor a stiff source put the
whole step between the gate's reference and the top plate: gate to top plate reached 2.95 V
at ff_hot with a 0 ohm source. With it the channel sees about an eighth of the step, and
gate to top plate stays below 1.93 V at any source impedance (doc/notes). The top plate
sits on the shared middle diffusion of the two fingers, which keeps the switch's share of
the top-plate capacitance at 8.0 fF (3.5 fF at W = 5).

The channel's input end reaches xinput through a transmission gate (xfeed_n on `sample`, xfeed_p on
`sample_bar`). The gate lets the hold edge run in a fixed order, set by a short chain of
minimum inverters and a NOR inside the cell:

| Step | Signal | Action |
|---|---|---|
| 1 | `sample` falls, `sample_bar` rises | transmission gate off, the pin is cut from the boost capacitor |
| 2 | `hold_late` rises | xcharge_bottom grounds the bottom plate; the gate follows it down to about AVDD |
| 3 | `hold_late_bar` falls | xpgate_up lifts pgate, xgate opens, xrelease puts the gate on the grounded bottom plate |

The whole sequence takes about 0.5 ns at ff_hot and 1.5 ns at ss_cold. The switch opens
during step 2 or 3, depending on the input, after the pin has been cut off. Nothing
draws current from the pin while the switch is still closed, so the 1 kohm source does not
move the sampled level. No device sees vin + AVDD at any point, because the gate is
released into the bottom plate only after that plate is grounded. At the start of track
`hold_late` falls one gate delay after `sample` rises. The bottom plate is freed only
after pgate has dropped into it, which keeps xrelease and xgate from shorting the
capacitor. The two delays come from PMOS gate capacitors (3.5 fF on `sample_late`, 7 fF
on `hold_late_bar`) instead of long channels. A long-channel pull-down kicked its output
0.3 V below ground at the start of track.

pfet_01v8_hvt at W = 0.42, L = 0.5 is not used anywhere in the cell. At ss that bin
fails ngspice's BSIM4 parameter check (negative Dsub and Pclm; signoff runs with the check
off) and leaks 70 nA when off.

## Results

All figures are schematic, from `signoff sim signoff/neve_sar.toml BENCH --corner C`.

### boot bench

`signoff sim signoff/neve_sar.toml boot --corner C`, schematic. Each entry is the
figure of the 5 um switch after the hold-edge rework, then the figure of the 15 um switch
with its series resistor.

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| ron_ohm (cell, worst of 0.2 to 1.6 V) | 189 / 574 | 234 / 649 | 203 / 511 | 1000 at ss_cold |
| settle_ns (1.2 V step, 1 kohm source, to 0.1 mV) | 195 / 259 | 226 / 304 | 176 / 222 | track is 1.85 us or more |
| hold_leak_uv (worst of four cases, 11 us) | 0.55 / 0.66 | 0.73 / 0.74 | 2.4 / 1.2 | about 100 |
| energy_fj (cell avdd, one sample) | 160 / 200 | 128 / 155 | 199 / 248 | 1200 a switch |
| pd_leak_na (sample low) | 0.025 / 0.025 | 0.017 / 0.017 | 0.097 / 0.097 | 5 a switch |
| cold_start_error_mv | < 1e-6 / < 1e-6 | < 1e-6 / < 1e-6 | < 1e-6 / < 1e-6 | |
| pedestal_mv at 0.39 V | -0.481 / -1.376 | -0.337 / -1.001 | -0.653 / -1.836 | |
| pedestal_mv at 0.99 V | -0.464 / -1.387 | -0.336 / -1.029 | -0.624 / -1.836 | |
| pedestal_mv at 1.59 V | -0.482 / -1.445 | -0.359 / -1.071 | -0.636 / -1.901 | |
| pedestal_spread_mv | 0.018 / 0.069 | 0.023 / 0.070 | 0.029 / 0.066 | 0.5 (target well below) |
| overstress_ns (longest above 1.98 V, 10 mV resolution) | not run / 0.11 | not run / 0 | 10.1 / 0.26 | 1, row switch_stress |
| stress_peak_v (largest terminal-pair voltage) | not run / 2.11 | not run / 1.89 | 3.14 / 2.26 | |

Ron is taken in track from a 10 uA step into `out`: the change of v(out) - v(in) over the
step, at five input levels, so it includes the series resistor. The load is one kit MIM of
17.6 pF at nominal (15.6 to 19.7 pF over the capacitor corners, a little below the array's
15.0 to 20.6 pF) plus 31 fF. Hold leakage is the drift of `out` from 3 to 14 us after
tracking 0.21 or 1.59 V, with the input then moved to 1.59 or 0.21 V. The energy excludes
the kit buffer that drives `sample`.

The pedestal is the step of `out` at the hold edge, from 10 ns before the edge to 200 ns
after it. Each switch tracks for 2 us from an ideal source through 1 kohm onto the
top-plate load. As in the macro, one sky130_fd_sc_hd__buf_1 fed by a 0.5 ns edge drives two
switches (0.39 and 1.59 V on one buffer, 0.99 V twice on the other). The inputs are
fixed at VCM +/- 0.6 V for ff_hot at every corner. The common part of the pedestal
(about -1.0 to -1.9 mV with the wider switch) is channel charge and cancels between the two
top plates. The spread across inputs is what becomes a differential, signal-dependent error.

The stress cases step the input by the full scale of one side (VCM - 0.6 V to VCM + 0.6 V
and back) while the switch tracks, then jump it while the switch holds, so that the next
track starts with the top plate 1.2 V away from the input. They run with the source on the
pin (0 ohm, 1 ns edges) and through 100 ohm. The post (benches/switch_stress.py) reads every
switch of the bench, the stress cases and all the others, from the raw file that the deck
writes, and takes gate, drain and source of every transistor pairwise and both terminals of
the resistor and the boost capacitor, from 0.1 us on. It prints the longest run of any pair
above 1.98 V. Bulk terminals are left out, because the gate of a boosted NMOS sits up to
3.4 V above the substrate while its oxide sees the channel. A pair counts only while it is
more than 10 mV above 1.98 V: at ff_hot the supply is the limit itself, and rail-driven
pairs are coupled microvolts past it for as long as a neighbour slews (0 ns at tt and
ss_cold in either case; at ff_hot a 1 mV resolution would give 1.8 ns from the gate node
kicked 8 mV below ground by a 1 ns input edge in hold). The worst at ff_hot, 0.26 ns, is
the `sample` pin against the boost capacitor's bottom plate at the start of track. Before
the change it was gate to top plate, 2.95 V for 8 ns on a step with a 0 ohm source.

### driver bench

Both drivers on cdac_array loads, inputs through sky130_fd_sc_hd__inv_1, 1.5 fF a unit of
bottom-plate parasitic (an estimate), top plates on boot_switch copies. Settling is the
bottom plate to within 0.1 VREF / units of its final level, which is 0.1 LSB on the top
plate, for both edges of every channel with the top plates in hold.

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| settle_ns (worst channel and edge) | 45 | 73 | 31 | 150 at ss_cold |
| leak_na (both drivers parked at S0, VREF) | 0.05 | 0.05 | 0.10 | 30 at ff_hot |
| energy_fj (every channel of both arrays rises once) | 53170 | 61625 | 45553 | |

The rise energy is within 0.4% of the capacitor charge itself at tt, so crowbar and the
drivers' own capacitance are negligible; the falling edge draws no net charge from VREF.

### cdac_dnl bench

`signoff sim signoff/neve_sar.toml cdac_dnl --corner tt --samples 20`, kit MIM mismatch,
schematic array:

| Sample | msb_dnl_lsb | Sample | msb_dnl_lsb |
|---|---|---|---|
| 1 | 0.047 | 11 | 0.015 |
| 2 | 0.036 | 12 | 0.048 |
| 3 | 0.027 | 13 | 0.023 |
| 4 | 0.038 | 14 | 0.051 |
| 5 | 0.023 | 15 | 0.040 |
| 6 | 0.044 | 16 | 0.026 |
| 7 | 0.045 | 17 | 0.044 |
| 8 | 0.022 | 18 | 0.034 |
| 9 | 0.019 | 19 | 0.008 |
| 10 | 0.075 | 20 | 0.047 |

The worst is 0.075 LSB against the limit of 0.8 LSB. Without mismatch (`--samples 0`) every
DNL is 0 at tt, ss_cold and ff_hot, since the top-plate parasitics scale all weights alike.
The row itself judges the extracted array once it is drawn.

The post (benches/cdac_dnl.py) takes each group's transfer to both top plates, builds the
threshold of the MSB-first trial state for each transition (decided bits at 0 or 1, the
bit under test and those below it at 1/2, LSB = 1, DIR = 0), and prints the widths of
codes 255, 256, 511, 512, 767 and 768 against the mean LSB from transition 1 to 1023.
Widths 255 and 767 are always equal, because bit 9 moves both of their thresholds alike.
Bit 1 at 1/2 is taken with both of its units at VSS; the choice does not change any width.

## Open points

- boot_switch terminal pairs still reach 2.26 V at the track and hold edges, but none is
  more than 10 mV above 1.98 V for longer than 0.26 ns. Static pairs stay within the
  supply.
- The wider switch adds 4.5 fF to each top plate, and the whole-circuit dc bench at
  ff_hot reads 2 LSB at one of 17 conversions (1 LSB before), the specification's limit.
  Only dc at ff_hot has been rerun with the wider switch.
- The boot bench load is a lumped MIM; ss_cold settling is about 5% optimistic against
  the full 20.6 pF array.
