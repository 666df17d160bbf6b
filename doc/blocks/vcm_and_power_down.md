# VCM divider and power-down

## Design

VCM is AVDD/2 from two equal res_xhigh_po strings of 5 Mohm each, so the pin sees about
2.5 Mohm and the divider draws 180 nA at 1.8 V. Each string is seven 714 kohm segments,
0.69 um wide. The strings hang from div_top and div_bottom, which power_down connects to
AVDD and VSS through a header and a footer. Their midpoint (center) reaches vcm through a
small isolation switch, and vcm carries 1 pF of MIM decoupling. With the 2 pF pin load the
time constant is about 7.7 us at tt, far too slow for a wake-up within 10 us, so the
strings are reconnected for a precharge while vcm_fast is high.

During the precharge all fourteen segments are put in parallel. Every other node of each
string goes to its rail through a rail switch (top2, top4, top6 to AVDD, bottom1, bottom3,
bottom5 to VSS), and the nodes in between go to center through junction switches (top1,
top3, top5, bottom2, bottom4, bottom6). Each segment then lies between a rail and center,
so vcm is driven from 51 kohm and reaches its level in about 1 us. Because the same
resistors set both levels, their mismatch moves the precharge level and the settled level
together, and the two agree to first order. An earlier design took the precharge level
from a separate 100 kohm pair, and resistor mismatch left up to 2.2 mV for the 2.5 Mohm
source to remove (see the note on settling under mismatch).

The strings change back to series when vcm_fast falls, and their nodes move by up to
0.77 V. The charge of that move and the channel charge of the twelve string switches would
shift vcm by 1 to 2 mV, so vcm is isolated first. The isolation switch (an lvt
transmission gate) opens one gate delay after vcm_fast falls, and the string switches open
two inverter delays later. A reconnect delay (2 Mohm onto 0.5 pF, 0.8 to 1.6 us over the
corners) then closes the isolation switch, once the strings have settled in series. Its
opening moves vcm by at most 0.15 mV and its closing by at most 0.31 mV. The delay network
is pulled up while vcm_fast is high and draws no static current.

The rail switches are sized so that the PMOS and NMOS stay within 25 ohm of each other at
every corner, because a difference between them moves the precharge level by about 1 uV
per ohm. The junction switches are lvt NMOS, because they must conduct at mid-rail at
1.62 V; an lvt PMOS would leak nanoamperes at ff_hot between a string node and center in
run mode.

power_down buffers pd with two inverters into disable (pd, buffered) and enable (its
complement). A pfet_01v8_hvt header and an NMOS footer switch the divider strings, an
NMOS clamp holds vcm at VSS in power-down, and four hvt PMOS fingers switch the
comparator supply. cmp_supply carries 80 pF of NMOS gate capacitance, so a 0.4 pC
comparator decision droops it by about 5 mV, and the 540 ohm header (ss_cold) recharges
it with a time constant of about 50 ns. Every device that holds AVDD off in power-down
is hvt or long-channel.

In power-down VCM is clamped to VSS, so an input centred on VCM by the external driver
could go below ground. INP and INN must stay between VSS and AVDD in every state, and
benches clip their sources there.

## Ports

vcm_divider:

| Port | Direction | Description |
|---|---|---|
| vcm | analog out | AVDD/2, about 2.5 Mohm, no DC load allowed |
| vcm_fast | in | precharge while high, 0/AVDD from a kit buffer; high for the first 4 cycles after PD falls |
| div_top | supply in | top of the strings, AVDD through the power_down header |
| div_bottom | supply in | bottom of the strings, VSS through the power_down footer |
| avdd, vss | supply | precharge network and its drivers |

power_down:

| Port | Direction | Description |
|---|---|---|
| pd | in | PD from a kit buffer, 0/AVDD, active high |
| div_top | out | AVDD through the header while pd is low |
| div_bottom | out | VSS through the footer while pd is low |
| cmp_supply | out | comparator supply, AVDD through the header while pd is low, decoupled |
| vcm | inout | clamped to VSS while pd is high |
| avdd, vss | supply | |

## Devices

| Cell | Device | Type | W/L (um) | Count | Reason |
|---|---|---|---|---|---|
| vcm_divider | main segments | res_xhigh_po_0p69 | l = 226.49 | 14 | 714 kohm each, 0.1% matching a side |
| vcm_divider | decoupling | cap_mim_m3_1 | 22.2 x 22.2 | 1 | 1 pF |
| vcm_divider | isolation switch | nfet_01v8_lvt, pfet_01v8_lvt | 1/0.35 each | 2 | mid-rail conduction, edge feedthrough near 0.4 mV |
| vcm_divider | junction switches | nfet_01v8_lvt | 4/0.35 | 6 | 3 kohm at mid-rail at ss_cold, no PMOS leakage |
| vcm_divider | rail PMOS | pfet_01v8_hvt | 20/0.15 | 3 | about 200 ohm on, within 25 ohm of the NMOS |
| vcm_divider | rail NMOS | nfet_01v8 | 4/0.15 | 3 | about 200 ohm on |
| vcm_divider | drive inverters | nfet_01v8, pfet_01v8_hvt | 0.42 to 2 / 0.5 | 10 | sequencing, low leakage |
| vcm_divider | reconnect delay | res_xhigh_po_0p35, cap_mim_m3_1 | l = 271; 15.7 x 15.7 | 2 | 2 Mohm onto 0.5 pF |
| vcm_divider | delay and window gates | nfet_01v8, pfet_01v8_hvt | 0.42 to 1.68 / 0.5 to 2 | 14 | no static current; long L where the input ramps |
| power_down | pd inverters | nfet_01v8, pfet_01v8_hvt | 0.42 to 1.68 / 0.5 | 4 | low leakage |
| power_down | divider header | pfet_01v8_hvt | 2/0.5 | 1 | 0.9 mV drop at 180 nA |
| power_down | divider footer | nfet_01v8 | 1/0.5 | 1 | 0.4 mV drop at 180 nA |
| power_down | VCM clamp | nfet_01v8 | 0.42/1 | 1 | low leakage into vcm while running |
| power_down | comparator header | pfet_01v8_hvt | 5/0.35 | 4 | 540 ohm at ss_cold, 390 ohm at tt |
| power_down | supply decoupling | nfet_01v8 | 80/20 | 6 | 13 pF each, 80 pF in all |

## Bench

benches/divider.sp puts both cells together. PD and vcm_fast come from ideal sources
through 1 kohm with 1 ns edges. PD falls at 5 us and vcm_fast is high from 5 to 7 us.
VCM carries 2 pF of pin and wiring load and an ideal probe. The comparator is
represented by a 40 uA, 10 ns current pulse (0.4 pC) on every falling clock edge after
wake-up, and by 10 Mohm to ground, which keeps cmp_supply near ground in power-down so
that the header leaks across the full supply. The run lasts 110 us with a 50 ns maximum
step, and the settled VCM is its last point, 105 us after PD falls and more than ten
time constants of the strings. The bench also runs an operating point and
a .noise analysis with the blocks on.

| Figure | Meaning |
|---|---|
| vcm_settle_us | time after PD falls until VCM stays within 1 mV of its settled value |
| vcm_error_mv | settled VCM minus AVDD/2 |
| vcm_precharge_error_mv | VCM at the end of vcm_fast minus the settled VCM |
| vcm_release_step_mv | VCM step over the 200 ns after vcm_fast falls, the isolation switch's opening |
| vcm_reconnect_us | time from the end of vcm_fast until the isolation switch closes |
| vcm_after_precharge_mv | largest difference between VCM and its settled value after vcm_fast falls |
| vcm_drift_uv | VCM change over the last 10 us, a check that the run is long enough |
| divider_na | AVDD current of the divider when on, averaged over the last 4 us |
| pd_leak_na | AVDD current of both blocks in power-down, averaged from 1 to 4.9 us |
| pd_leak_comparator_na, pd_leak_divider_na | the comparator header's share and the rest |
| cmp_droop_mv | AVDD minus the lowest cmp_supply from 1 us after wake-up |
| divider_max_node_v | highest voltage on any divider node, a check for a false operating point |
| vcm_op_v | VCM in the operating point of the noise run |
| vcm_noise_nv_rthz | VCM noise density at 100 Hz from .noise, MOSFETs only (see below) |

## Results

Schematic, `signoff sim signoff/neve_sar.toml divider --corner CORNER`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vcm_settle_us | 1.14 | 1.49 | 0.94 |
| vcm_error_mv | -0.08 | -0.18 | -0.14 |
| vcm_precharge_error_mv | -0.01 | -0.25 | 0.16 |
| vcm_release_step_mv | -0.09 | -0.14 | -0.004 |
| vcm_reconnect_us | 1.09 | 1.55 | 0.79 |
| vcm_after_precharge_mv | 0.23 | 0.41 | 0.56 |
| vcm_drift_uv | -0.003 | 0.04 | 0.006 |
| divider_na | 179.9 | 140.8 | 232.9 |
| pd_leak_na | 0.049 | 0.039 | 0.18 |
| pd_leak_comparator_na | 0.008 | 0.007 | 0.012 |
| cmp_droop_mv | 4.49 | 4.72 | 4.34 |
| divider_max_node_v | 1.86 | 1.65 | 2.05 |
| vcm_op_v | 0.89992 | 0.80982 | 0.98986 |
| vcm_noise_nv_rthz | 10.2 | 13.4 | 15.6 |

The specification's limit on VCM settling is 10 us at every corner, and the budget for
power-down current at ff_hot is 10 nA for the divider and clamp and 15 nA for the
comparator header. divider_max_node_v exceeds AVDD at ff_hot because the rail PMOS drains
(top2, top4, top6) overshoot by 0.07 V for about 2 ns when their gates rise. No 1.8 V
device sees more than the supply across a terminal pair there, and no operating point was
false. vcm_noise_nv_rthz now includes the isolation switch, which sits in series with the
strings.

The row vcm_settle_mismatch runs the bench over 20 fixed-seed mismatch draws at every
corner (`signoff sim signoff/neve_sar.toml divider --samples 20`):

| Figure over 20 draws | tt | ss_cold | ff_hot |
|---|---|---|---|
| vcm_settle_us | 1.14 to 1.14 | 1.44 to 1.54 | 0.89 to 0.94 |
| vcm_precharge_error_mv | -0.06 to 0.04 | -0.36 to -0.09 | 0.12 to 0.18 |
| vcm_after_precharge_mv | 0.21 to 0.28 | 0.22 to 0.52 | 0.52 to 0.59 |
| vcm_error_mv, sigma | 1.23 | 1.11 | 1.36 |

VCM stays within 0.6 mV of its settled value once the precharge ends, so the settling
time is set by the precharge alone and not by the 2.5 Mohm source. To leave margin for the
resistor tempco that ngspice drops, a copy of the cell with every res_xhigh_po 7% longer
(silicon at 0 C) gave 1.54 to 1.59 us at ss_cold over the same draws, with at most
0.54 mV after the precharge.

Crossing runs with `--at`, each over the 20 draws, gave vcm_settle_us of at most 0.94
(ff_hot at 1.62 V), 1.49 (ss_cold at 70 C), 1.39 (ss_cold at 1.98 V), 0.94 (ff_hot at
0 C) and 1.14 (tt at 70 C), with vcm_after_precharge_mv at most 0.46, pd_leak_na at most
0.15 and cmp_droop_mv at most 4.77. Passives against transistors, in a configuration kept
outside signoff/, gave 1.34 us (ff at 1.98 V, 70 C, resistors and capacitors high) and
1.04 us (ss at 1.62 V, 0 C, low), with at most 0.51 mV after the precharge.

## Known limits

- The kit's res_xhigh_po is noiseless in ngspice .noise. With plain 1.25 Mohm resistors
  in its place the same deck gives 203.6 nV/rtHz at tt, which is sqrt(4kT x 2.5 Mohm).
  The integrated VCM noise is about sqrt(kT/C) = 37 uV rms with 3.1 pF on the pin.
- res_xhigh_po also loses its temperature coefficient in ngspice (about -0.25%/C in the
  kit model), so divider_na is the same at 0 C and 70 C. At 70 C the real current is
  about 11% higher than at 27 C.
- Waking up charges the decoupling on cmp_supply through the header. At tt this takes
  about 110 pC from AVDD with a peak of 1.06 mA, and cmp_supply is within 10 mV of AVDD
  200 ns after PD falls.
- The settling figure assumes 2 pF on the VCM pin. A larger external load slows the
  precharge, which drives the pin from 51 kohm for 2 us.
- The settled VCM itself differs from AVDD/2 by the strings' mismatch, with a sigma of
  about 1.2 mV over the draws. The precharge follows it, so this does not slow the start.
- The precharge draws 8.8 uA from AVDD at tt (6.9 to 11.4 uA over the corners) for the
  2 us that vcm_fast is high.
- The divider bench has no comparator, so the comparator's own leakage and its real
  current peaks are stand-ins.
