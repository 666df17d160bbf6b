# NEVE-SAR datasheet

NEVE-SAR is a 10-bit, 62.5 kS/s differential SAR ADC hard macro on SKY130 for slow, mid-scale
monitor signals. It converts with Recode-then-LSB-first (RLSB-first) search on a split MIM
capacitor DAC: the previous code is recoded into the split DAC's three states, so a small
input change moves only small capacitors. A static pin selects a conventional MSB-first
search on the same DAC.

## Features

- 10 bits, 62.5 kS/s from a 2 MHz bit clock, 32 cycles a frame
- differential input of +/-1.2 V (one LSB is 2.34 mV), top-plate sampling through bootstrapped switches
- split CDAC of 512 units of cap_mim_m3_1 a side, drawn in common-centroid with a dummy ring; comparator and sampling switches drawn too
- double-tail dynamic comparator, input pair in weak inversion as a cross-quad, supply switched off and clock held in power-down
- RLSB-first search: code 17 to 18 in 4 bit-cycles, 511 to 514 in 5
- 0.60 uW on AVDD (analog part) and VREF and 2.92 uW on DVDD on +/-3 LSB steps at mid-scale (tt); in power-down 0.37 nA on AVDD (analog part) and VREF, and 32 nA of logic with CLK running (tt)
- on-chip VCM (AVDD/2) with fast precharge: first code 10 us after PD falls
- synthesisable conversion logic behind one root clock gate, closed in power-down

## Pins

| Pin | Direction | Description |
|---|---|---|
| AVDD, VSS | supply | 1.62 to 1.98 V analog supply and ground |
| DVDD | supply | logic supply; tie to AVDD |
| VREF | supply | 1.2 V CDAC reference, feeds only the bottom-plate drivers |
| INP, INN | analog in | differential input, each VCM +/- 0.6 V, between VSS and AVDD in every state |
| VCM | analog out | AVDD/2 for the input driver, about 2.5 Mohm, no DC load |
| CLK | in | 2 MHz bit clock |
| RST_N | in | asynchronous reset, active low |
| START | in | conversions run while high, synchronous to CLK |
| PD | in | power-down, active high, synchronous to CLK; with CLK running the logic then draws 32 nA at tt (flow) and 286 nA at ff_hot on transistors, 249 nA of it leakage that stopping CLK does not remove |
| MSB_FIRST | in | static mode pin: MSB-first search when high |
| CODE[9:0] | out | result, offset binary (511/512 at 0 V) |
| VALID | out | one-cycle pulse at the end of every conversion |
| CYCLES[4:0] | out | comparator decisions of the last conversion |

## Electrical characteristics

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C), ff_hot (ff, 1.98 V, 70 C,
low R and C); VREF 1.2 V. Min and max are over the three corners unless the row says
otherwise. The Source column gives the kind of bench that made each figure: "extracted" is a
bench with the drawn blocks extracted (the array, the comparator and the sampling switches,
capacitance only), either the whole circuit with the drivers, divider and power-down block as
schematics and a 2.4 fF estimate of the top-plate route, or a block bench; "model" is the
real-number model with its parameters from that corner's block runs; "flow" is the routed
logic in OpenSTA; "layout" is the drawn block. Every figure comes from the sign-off runs of
`.ci/run` on a clean clone of commit 0ce28a2, which the runs of d3d3a00 and 58b470c repeated to the digit (bench named in the last column; the flow bench
is described in doc/blocks/flow.md), except the model's linearity ("linearity":
`model/run_model.py --params FILE linearity` with each corner's model.params from the run of 968eb90,
16 ramp samples a code, noise seed 1; `make plots` runs it at tt).

| Parameter | Min | Typ (tt) | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|
| Resolution | | 10 | | bit | | |
| Conversion rate | | 62.5 | | kS/s | | |
| Input range, differential | -1.2 | | +1.2 | V | | |
| Source impedance of the conversion rows | | 1 | | kohm | extracted | dc, sequence |
| Source impedance of the switch stress row | 0 | | 0.1 | kohm | extracted | boot |
| DC error, 8 inputs twice | | 1 | 1 | LSB | extracted | dc |
| Code error, RLSB-first sequence | | 1 | 1 | LSB | extracted | sequence |
| DNL at the MSB carries, 20 mismatch draws, tt | 0.049 | | 0.113 | LSB | extracted | cdac_dnl |
| Worst DNL magnitude, every code, RLSB-first | 0.31 | 0.37 | 0.37 | LSB | model | linearity |
| Worst INL magnitude, every code, RLSB-first | 0.29 | 0.43 | 0.47 | LSB | model | linearity |
| Worst DNL magnitude, every code, MSB-first | 0.25 | 0.31 | 0.37 | LSB | model | linearity |
| Worst INL magnitude, every code, MSB-first | 0.27 | 0.33 | 0.34 | LSB | model | linearity |
| Offset sigma, 20 draws, tt | | 8.09 | | mV | extracted | offset |
| Offset, worst of 20 draws, tt | | 14.49 | | mV | extracted | offset |
| Comparator noise, input-referred, estimated from .noise | 199 | 229 | 285 | uV rms | extracted | noise |
| Comparator input capacitance in reset, each input | 5.91 | 5.93 | 5.96 | fF | extracted | noise |
| Top-plate capacitance to fixed nodes, one side (architecture's budget 20 fF) | 28.1 | 28.7 | 29.4 | fF | extracted | top_plate |
| SNDR, 1 kHz full-scale tone, 4096 samples | 60.48 | 60.94 | 61.17 | dB | model | model |
| ENOB | 9.75 | 9.83 | 9.87 | bit | model | model |
| AVDD power (analog part), +/-3 LSB steps at mid-scale, RLSB-first | | 0.547 | | uW | extracted | step |
| VREF power, same steps, RLSB-first | | 0.050 | | uW | extracted | step |
| AVDD (analog part) plus VREF, same steps, RLSB-first; the logic on the tied pin is not counted | | 0.597 | | uW | extracted | step |
| AVDD power (analog part), same steps, MSB-first | | 0.738 | | uW | extracted | step |
| VREF power, same steps, MSB-first | | 2.375 | | uW | extracted | step |
| DVDD power, same steps, RLSB-first | | 2.92 | | uW | flow | flow |
| DVDD power, same steps, MSB-first | | 3.89 | | uW | flow | flow |
| Macro power, AVDD, VREF and DVDD, same steps, RLSB-first (the specification's row on the tied pin, limit 2.5 uW, missed) | | 3.52 | | uW | extracted and flow | step, flow |
| Walden figure of merit, P / (2^ENOB fs), macro, RLSB-first steps | | 61.9 | | fJ/step | extracted, flow and model | step, flow, model |
| Walden figure of merit, AVDD and VREF alone | | 10.5 | | fJ/step | extracted and model | step, model |
| AVDD current (analog part) in power-down, START high, CLK running | 0.247 | 0.321 | 1.65 | nA | extracted | pd |
| VREF current in power-down | 0.045 | 0.049 | 0.102 | nA | extracted | pd |
| DVDD current in power-down, CLK running, START high | | 32.0 | 285.7 | nA | flow (tt), transistors (ff_hot) | flow |
| DVDD current in power-down, CLK stopped (leakage) | | 2.3 | 249.2 | nA | flow (tt), transistors (ff_hot) | flow |
| Macro current in power-down, AVDD, VREF and DVDD, CLK running (the specification's row on the tied pin, limit 100 nA, missed at ff_hot) | | 32.4 | 287.4 | nA | extracted, flow and transistors | pd, flow |
| AVDD (analog part) plus VREF in power-down, tt at 70 C | | 0.510 | | nA | extracted | pd |
| VCM within 1 mV after PD falls, 2 pF on VCM, PD falling 0.2 us before a rising CLK edge; the time from PD to the next rising edge adds to it | 1.16 | 1.40 | 1.71 | us | extracted | wake |
| First conversion 10 us after PD falls, error to the settled code | | 1 | 1 | LSB | extracted | wake |
| Area, one CDAC array (201.8 um x 140.7 um) | | 28,397 | | um^2 | layout | cdac_array configuration |
| Area, comparator (17.7 um x 24.5 um) | | 437 | | um^2 | layout | comparator configuration |
| Area, one sampling switch (48.3 um x 30.0 um) | | 1,457 | | um^2 | layout | boot_switch configuration |
| Area, logic core (cells 8,277 um^2) | | 24,248 | | um^2 | flow | flow |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the comparator's
first stage is taken from .noise at its integration operating point over the integration
time read from a transient. The model's DNL and INL use the group weights of the extracted
array without mismatch and the comparator noise (0.11 LSB rms in that run, 16 samples a code), so most
of the scatter is noise; the array's mismatch is in the cdac_dnl row. The model follows the
transistors' VREF charge to 0.12 to 0.42 % on the step sequence (row model_charge_agreement).

The whole macro on the RLSB-first steps draws 0.60 uW on AVDD and VREF and 2.92 uW on DVDD at
tt, 3.52 uW in all. The specification's row (AVDD plus VREF, with the logic on the tied pin) is
missed against its 2.5 uW; the analog part alone draws 0.60 uW, and the logic is over its 1.0
uW budget (doc/notes/logic-power.md). The figure of merit takes ENOB from the model at tt (9.83
bit) and fs = 62.5 kS/s. In power-down the root clock gate closes, and with CLK running the
logic draws 32 nA at tt; at ff_hot its leakage of 249 nA dominates
(doc/notes/logic-pd-leakage.md). The specification's power-down row (AVDD plus VREF, with the
logic on the tied pin) is therefore missed at ff_hot, about 287 nA against 100 nA; the analog
part alone draws 0.3 to 1.7 nA in power-down, with the comparator's clock held high behind a
kit OR gate with PD. The step bench runs at tt only, and the logic's power-down current at
ss_cold was not run; the ff_hot DVDD figures are the routed netlist on transistors, the tt ones
OpenSTA's. The macro's area is not given: the CDAC arrays, the comparator, the sampling
switches and the logic are drawn; the divider, the drivers, the power-down block and the
top-level floorplan are not.

The offset is untrimmed. Over 20 draws at tt on the extracted comparator its mean is 1.55 mV
and its sigma 8.09 mV (4.54 mV on the schematic; the kit's threshold mismatch puts both near
6 to 7 mV, doc/notes/comparator-offset-extracted.md), so it can reach about 11 LSB; the
search keeps every code within 1 LSB of the offset-shifted ideal at that offset. Each top
plate carries 28 to 29 fF to fixed nodes against the architecture's 20 fF budget (the array
9.7 fF, a switch 10 to 11 fF, the comparator 5.9 fF, the route estimate 2.4 fF); the DC
and sequence rows hold with it.

## Integration notes

- Keep met5 off both CDAC arrays and off the top-plate route from each array to the
  comparator and the switches. A met5 plane over one array adds about 630 fF to its top
  plate, a 3.4 % gain error on that side (15 LSB at 7/8 of full scale; doc/blocks/cdac_layout.md,
  `make met5-cost`). The array's GDS carries the keep-out as the met5 fill block and its LEF
  as a met5 obstruction.
- Tie DVDD to AVDD; the AVDD pin then carries the logic's current as well.
- In power-down only the logic's root clock gate sees CLK (32 nA at tt); stopping CLK saves that, not the leakage.
- Drive INP and INN from at most 1 kohm, the source impedance of the conversion benches.
- ngspice's DC operating point of a netlist containing vcm_divider can settle in a false
  state of the kit's res_xhigh_po model, with a string segment or the reconnect-delay
  resistor far outside the rails. VCM then sits far from AVDD/2, or AVDD draws milliamperes,
  for the whole run. To avoid it, set .nodeset of held and hold_low to 0 V and of the string
  nodes (top1 to top6, center, bottom1 to bottom6) to their divided levels, or start the run
  from a supply ramp.

## Power against operating code

The charge per conversion grows when the steps cross a carry of the binary code away from
mid-scale. The model at three corners, +/-3 LSB steps about each operating code:

![VREF charge per conversion against operating code](plots/charge_vs_code.png)

At 64 LSB above mid-scale the model was checked once against the transistors (tt): 14.74 pC
against 14.71 pC.

## Plots

DNL and INL from the model (tt parameters, both modes):

![DNL and INL](plots/model_linearity.png)

Wake-up: VCM after PD falls and the first code, +7/8 of full scale (code 960 settled):

![Wake-up](plots/wake.png)

Power by supply on the step sequence (tt):

![Power breakdown](plots/power.png)

One CDAC array as drawn (Magic, 201.8 um x 140.7 um):

![CDAC array layout](blocks/cdac_layout.png)

The comparator (17.7 um x 24.5 um) and one sampling switch (48.3 um x 30.0 um) as drawn:

![Comparator layout](blocks/comparator_layout.png)

![Sampling switch layout](blocks/boot_switch_layout.png)

The plots are drawn by `make plots` from the run folders of `make signoff`: model/plot_linearity.py,
doc/plots/charge_vs_code.py, doc/plots/wake.py and doc/plots/power.py; the layout pictures by
`make layout-picture` (scripts/layout_picture.py). The charge, wake-up and power plots come
from the CI run of 0ce28a2 (`make plots RUNS=...` on its run folders); the DNL and INL plot
from the model parameters of the run of 968eb90, as the linearity rows above.
