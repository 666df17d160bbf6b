# NEVE-SAR

NEVE-SAR is a 10-bit, 62.5 kS/s differential SAR ADC hard macro for SKY130. It watches slow,
mid-scale monitor signals in an optical-link transceiver (laser bias, photodiode power, die
temperature) and is meant to draw below 2.5 uW. It converts with Recode-then-LSB-first
(RLSB-first) search on a split MIM capacitor DAC: the previous code is recoded into the three
states of the split DAC (0, 1/2, 1), so a search can step up or down from it, and a small input
change moves only the small capacitors. A static pin selects a conventional MSB-first search
on the same DAC.

Every analog block is transistors, the conversion logic is synthesisable SystemVerilog that
runs inside ngspice through d_cosim, and every transistor row of the specification has its
bench. The capacitor array, the comparator and the sampling switches are drawn in Magic,
checked with DRC and netgen LVS, and their capacitance-only extractions are what every
whole-circuit bench simulates. A real-number
SystemVerilog model of the macro takes its parameters from block runs at each corner and
follows the transistors' reference charge to within 0.5 %. The logic is taken through the
stock OpenROAD flow on sky130_fd_sc_hd. The datasheet is doc/datasheet.md.

## Block diagram

```
 INP -[boot_switch]- top_p -+- cdac_array "down" <- cdac_driver <- kit buffers <---------+
                            |                                                            | dac[19:0]
                            +-> comparator -- decision --> +---------------------------+-+
                            |   (1 = top_p > top_n,        | sar_logic (SystemVerilog) |--> CODE[9:0], VALID,
                            |    code goes up)             | range decision, recode,   |    CYCLES[4:0]
 INN -[boot_switch]- top_n -+- cdac_array "up" <- cdac_driver <- kit inverters <- dac  | search, decode, frame, PD |<-- CLK, RST_N, START,
                                                                                       +---------------------------+    PD, MSB_FIRST
 VCM <- vcm_divider (AVDD/2, fast precharge) <- vcm_fast, power_down
 PD  -> power_down (divider header and footer, VCM clamp, comparator supply header) and the logic
```

Each side has 512 units of cap_mim_m3_1 (4 um x 4 um, 34.4 fF at nominal). Bits 9 to 2 are
split into two equal halves, bit 1 is one unit, and one extra unit serves the LSB on the up
array and DIR on the down array. A conversion takes one frame of 32 cycles of the 2 MHz
clock: the switches track until cycle 3, the first decision is taken at the sampling state
S0 in cycle 4, and one trial a cycle follows. The first decision is also the range decision:
the search starts from the recoded previous code only when it agrees with that code's MSB,
else from S0, so the residue never exceeds half of full scale.

| Cell | File | What it is |
|---|---|---|
| boot_switch | cells/boot_switch.spice, scripts/boot_switch_layout.tcl | bootstrapped NMOS sampling switch (15 um) with a 300 fF boost capacitor and a 450 ohm res_high_po in series with the pin; drawn, 48.3 um x 30.0 um |
| cdac_array | cells/cdac_array.spice, scripts/cdac_layout.tcl | one side, 512 units in a common-centroid map with a dummy ring; netlist and layout both come from the map of scripts/cdac_map.py |
| cdac_driver | cells/cdac_driver.spice | 18 bottom-plate inverters on VREF |
| comparator | cells/comparator.spice, scripts/comparator_layout.tcl | double-tail dynamic comparator, input pair in weak inversion as a cross-quad, clock gate, SR latch, output NOR on AVDD that holds `decision` low in power-down; drawn, 17.7 um x 24.5 um |
| vcm_divider | cells/vcm_divider.spice | two 5 Mohm res_xhigh_po strings; for wake-up each string's seven segments are put in parallel, so the precharge level is the main string's own |
| power_down | cells/power_down.spice | divider header and footer, VCM clamp, comparator supply header |
| sar_analog | cells/sar_analog.spice | analog top: the cells above, the logic interface on kit cells (the comparator's clock through an OR gate with PD, held high in power-down), 2.4 fF for the top-plate route from the array to the comparator and switches (30 um of 0.3 um met4) |
| sar_logic | rtl/sar_logic.sv, rtl/rlsb_encode.sv, rtl/rlsb_decode.sv, rtl/clock_gate.sv, rtl/frame_flop.sv | frame with a ripple counter, range decision, Encode and Decode modules, LSB-first and MSB-first searches held in the DAC register, power-down; one root clock gate on CLK, closed in power-down, and six latch clock gates behind it |
| model | model/neve_sar_model.sv | real-number model of the macro around sar_logic (doc/blocks/model.md) |

The design of each block, with its devices and block-level figures, is in doc/blocks/. Each
design failure met on the way has a short note in doc/notes/, and doc/design_review.rst keeps
the review table.

## Results

The figures below come from the run of `signoff run signoff/neve_sar.toml` in `.ci/run` on a
clean clone of commit 0ce28a2 (report in build/signoff/neve_sar/spec/table.md and values.csv).
The CI runs of d3d3a00 and 58b470c printed the same values to the digit; only the run times
differ. The layout scripts' shared helpers (e68cd52) leave every GDS shape and label as it
was, and commits after 58b470c change documents and the pending list only; the CI runs of
9deada8, 6ff529a and e819205 gave the same figures in every row of the table below.
Every analog block is transistors and the logic runs in d_cosim. In every transistor run the
capacitor array, the comparator and the sampling switches are their extracted layouts
(capacitance only; "extracted" below); the drivers, the divider, the power-down block and the
kit cells of the logic interface are schematics, and the top-plate route between the drawn
blocks is the 2.4 fF estimate. The model rows come from the real-number model with its
parameters from that corner's block runs, the logic rows from Icarus, the flow rows from
OpenROAD and OpenSTA. The specification's limits are in signoff/neve_sar.limits.toml.

| Row | Limit | tt | ss_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|
| dc_inputs: worst code error, 8 DC inputs twice | at most 2 LSB | 1 | 1 | 1 | extracted, dc |
| conversion_typical and conversion_corners: RLSB-first sequence, every code | at most 2 LSB | 1 | 1 | 1 | extracted, sequence |
| step_charge_ratio: RLSB-first over MSB-first reference charge, +/-3 LSB steps | at most 0.30 | 0.0209 | | | extracted, step |
| step_power: AVDD (analog part) plus VREF on the same steps; the logic on the tied pin is not counted | at most 2.5 uW | 0.597 uW | | | extracted, step |
| wake_first_code: first conversion 10 us after PD falls | at most 2 LSB | 1 | 1 | 1 | extracted, wake |
| vcm_startup: VCM within 1 mV after PD falls; 2 pF on VCM, PD falling 0.2 us before a rising CLK edge | at most 10 us | 1.40 us | 1.71 us | 1.16 us | extracted, wake |
| pd_current: AVDD (analog part) plus VREF in power-down; the logic on the tied pin is not counted | at most 100 nA | 0.371 nA | 0.291 nA | 1.75 nA | extracted, pd |
| pd_current_hot_typical (stretch): tt at 70 C | at most 20 nA | 0.510 nA | | | extracted, pd |
| comparator_noise: input-referred, estimated from .noise | at most 600 uV | 229 uV | 199 uV | 285 uV | extracted, noise |
| msb_dnl: worst DNL at the MSB carries, 20 mismatch draws | at most 0.8 LSB | 0.113 LSB | | | extracted, cdac_dnl |
| model_charge_agreement: model against transistors, VREF charge on the step sequence | at most 15 % | 0.18 % | 0.42 % | 0.12 % | model, model |
| model_sndr (stretch): 1 kHz full-scale tone, 4096 samples | at least 58 dB | 60.94 dB | 61.17 dB | 60.48 dB | model, model |
| logic_17_to_18: bit-cycles, RLSB-first | at most 4 | 4 | | | Icarus, logic |
| logic_17_to_18_msb_first | exactly 10 | 10 | | | Icarus, logic |
| logic_511_to_514: bit-cycles, RLSB-first | at most 11 | 5 | | | Icarus, logic |
| logic_code_errors: swept steps, both modes | 0 | 0 | | | Icarus, logic |
| logic_frame_overruns | 0 | 0 | | | Icarus, logic |
| logic_reset_unknowns | 0 | 0 | | | Icarus, reset |
| flow_route_violations | 0 | 0 | | | flow |
| flow_setup_slack: worst of slow and fast, 5 % derate | at least 0 ns | 42.36 ns | | | flow |
| flow_hold_slack: worst of slow and fast, 5 % derate | at least 0 ns | 0.141 ns | | | flow |
| logic_power (project row, the architecture's budget): DVDD, RLSB-first steps | at most 1.0 uW | 2.92 uW, not met | | | flow |
| logic_pd_current (project row): DVDD in power-down, CLK running, OpenSTA | at most 50 nA | 32.0 nA | | | flow |
| logic_pd_current_hot (project row): the same on transistors at ff, 1.98 V, 70 C | at most 60 nA | | | 286 nA, not met | flow |
| top_plate_parasitic (project row, the architecture's budget): one top plate to fixed nodes | at most 20 fF | 28.7 fF, not met | 29.4 fF, not met | 28.1 fF, not met | extracted, top_plate |
| the specification's step_power row on the tied AVDD pin (goal macro_step_power): step_power plus logic_power | at most 2.5 uW | 3.52 uW, not met | | | step, flow |
| the specification's pd_current row on the tied AVDD pin (goal macro_pd_current): pd_current plus logic_pd_current_hot | at most 100 nA | | | 287 nA, not met | pd, flow |

The model_sndr row is judged at tt; the model bench prints it at every corner. Rows marked
Icarus and flow have no corner of their own; the flow times its own slow and fast Liberty
corners (ss_n40C_1v60, ff_n40C_1v95) and takes power at tt_025C_1v80. signoff's table labels
every row of this configuration "met on the schematic", because the configuration is of kind
models; the drawn blocks inside it are the extracted ones all the same (their `layout` keys).

### Power

| Supply, +/-3 LSB steps at mid-scale, tt | RLSB-first | MSB-first | Source |
|---|---|---|---|
| AVDD | 0.547 uW | 0.738 uW | extracted, step |
| VREF | 0.050 uW | 2.375 uW | extracted, step |
| DVDD (logic) | 2.923 uW | 3.894 uW | flow, OpenSTA report_power with gate-level activity |
| Macro total | 3.52 uW | 7.01 uW | |
| Walden figure of merit, P / (2^ENOB fs), ENOB 9.83 from the model at tt | 61.9 fJ/step | 123 fJ/step | |

| Supply, power-down, START high, CLK running | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| AVDD | 0.321 nA | 0.247 nA | 1.65 nA | extracted, pd |
| VREF | 0.049 nA | 0.045 nA | 0.102 nA | extracted, pd |
| DVDD (logic), CLK running | 32.0 nA | not run | 285.7 nA | tt: flow, OpenSTA; ff_hot: the routed netlist on transistors |
| DVDD (logic), CLK stopped | 2.3 nA | not run | 249.2 nA | the same |
| Macro total, CLK running | 32.4 nA | | 287.4 nA | |

The specification's rows count the AVDD pin, which carries the logic, and both are missed.
The analog part of AVDD plus VREF meets them with margin. The logic is over its budgets, and
its rows and the two goals for the tied pin stand in signoff/pending. On the steps, 14.3 of
the 16 pJ that the logic's budget allows a conversion go to what runs on every CLK edge
(doc/blocks/logic.md, doc/notes/logic-power.md). In power-down the root clock gate closes and
only it sees CLK, but at ff_hot the leakage of the logic's 1258 cells is 249 nA; a switched
supply for the logic would be the fix, and it is not built (doc/notes/logic-pd-leakage.md).
The step sequence on transistors is in doc/blocks/flow.md.

AVDD on the steps grew from 0.451 to 0.547 uW when the comparator and the switches were
drawn: their wiring takes the comparator from 279 to 434 fJ a decision and each switch from
232 to 503 fJ a sample (doc/blocks/comparator.md, doc/blocks/boot_switch.md). AVDD in
power-down fell from 15.3 to 36.2 nA (tt to ff_hot, CI run of 6fc41ae) to 0.32 to 1.65 nA:
the comparator's clock now comes through a
kit OR gate with PD and stands high in power-down, where the kit buffer before it toggled at
2 MHz and charged the comparator's clock inputs (doc/design_review.rst).

The noise figure is an estimate from .noise of the first stage at its integration operating
point over the integration time taken from a transient, because ngspice has no periodic
noise analysis. msb_dnl takes the extracted array with the kit's MIM mismatch, the drivers,
the extracted switches in hold and the extracted comparator in reset.

### Drawn blocks

Each drawn block has a configuration of its own, with its own bench driving the block's
pins from bench sources. The same CI run gave:

| Block | Size | DRC (KLayout on one thread, and Magic) | LVS (netgen) | Extracted wiring | Row on the block alone | Layout fault |
|---|---|---|---|---|---|---|
| cdac_array, signoff/cdac_array.toml | 201.8 um x 140.7 um, 28,397 um^2 | no violation | 624 devices, 20 ports | 6,156 fF | msb_dnl, 20 draws at tt: 0.049 to 0.113 LSB (at most 0.8) | a strap on the wrong group, caught by LVS |
| comparator, signoff/comparator.toml | 17.7 um x 24.5 um, 437 um^2 | no violation | 36 devices, 9 ports | 68.2 fF | comparator_noise: 229, 199, 285 uV (at most 600) | one finger of the input pair on the wrong side, caught by LVS |
| boot_switch, signoff/boot_switch.toml | 48.3 um x 30.0 um, 1,457 um^2 | no violation | 27 devices, 5 ports | 107.6 fF | switch_stress: 0, 0, 0.583 ns (at most 1) | |

The pictures are doc/blocks/cdac_layout.png, doc/blocks/comparator_layout.png and
doc/blocks/boot_switch_layout.png. boot_switch's limits are the project's own
(signoff/boot_switch.limits.toml); the others are locked.

Extracted figures of the comparator, printed by its noise bench in reset:

| Capacitance | tt | ss_cold | ff_hot |
|---|---|---|---|
| each input | 5.93 fF | 5.91 fF | 5.96 fF |
| fp, fn | 52.05, 52.01 fF | 48.87, 48.83 fF | 55.06, 55.02 fF |
| fp less fn | 42 aF | 46 aF | 39 aF |
| outp, outn | 9.24, 9.03 fF | 9.33, 9.12 fF | 9.19, 8.96 fF |
| outp less outn | 212 aF | 205 aF | 228 aF |

The architecture budgets 20 fF of top-plate parasitic on each side. The top_plate bench
measures it on the drawn blocks, each joined to one top plate through a 0 V source, with
the array at S0, the switch in hold and the comparator in reset:

| One top plate to fixed nodes | tt | ss_cold | ff_hot |
|---|---|---|---|
| array, extracted | 9.67 fF | 9.67 fF | 9.67 fF |
| sampling switch in hold, extracted (schematic estimate 8.0 fF) | 10.73 fF | 11.39 fF | 10.05 fF |
| comparator input in reset, extracted (schematic 3.6 fF) | 5.93 fF | 5.91 fF | 5.96 fF |
| route between the blocks, estimate | 2.4 fF | 2.4 fF | 2.4 fF |
| total (row top_plate_parasitic, at most 20 fF) | 28.73 fF | 29.38 fF | 28.08 fF |

The total is over the budget, and the row stands in signoff/pending. Each 20 fF costs about
0.6 LSB of gain error at 7/8 of full scale; the DC and sequence rows are met with it at
every corner.

Rows of the project's own configuration, from cases of the design review (doc/design_review.rst):

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| vcm_settle_mismatch: VCM within 1 mV, worst of 20 mismatch draws | at most 10 us | 1.54 us (worst of the three corners, at ss_cold) | | | divider |
| pd_decay_current: comparator, its header and the logic's first gate over the decay of the switched supply | at most 100 nA | 0.128 nA | 0.109 nA | 0.275 nA | pd_decay |
| switch_stress: longest time a terminal pair of the sampling switch is above 1.98 V, full-scale steps from 0 ohm | at most 1 ns | 0 ns | 0 ns | 0.583 ns | boot |
| comparator_offset (stretch): worst of 20 draws, a design target of 6 LSB | at most 14 mV | 14.49 mV, missed | | | offset |
| comparator_offset_3sigma (stretch) | at most 14 mV | 25.83 mV, missed | | | offset |
| front_end_offset_3sigma (stretch): comparator less the switch pair's pedestal difference | at most 14 mV | 25.83 mV, missed | | | offset |

The macro's untrimmed offset is that of the comparator: over the 20 draws at tt on the
extracted comparator the mean is 1.55 mV and the sigma 8.09 mV, so the mean plus 3 sigma is
25.8 mV (11.0 LSB); the same bench gave a sigma of 4.54 mV on the schematic. The kit's
threshold mismatch puts the true figure near 6 to 7 mV for both, and twenty draws fix a
sigma only to about 16 % (doc/notes/comparator-offset-extracted.md). The sampling-switch
pair's pedestal difference adds almost nothing (sigma 0.006 mV). signoff's 3sigma rows
print the mean plus and minus 3 sigma. The search tolerates such an offset:
tests/rtl/tb_search.sv runs with an offset of +/-11.03 LSB and the comparator's noise
(0.122 LSB rms, seeded), and every code stays within 1 LSB of the offset-shifted ideal in
both modes (`make rtl-tests`). Cutting the sigma to one LSB would take 12 times the input
pair's area and about 40 fF more on each top plate (doc/blocks/comparator.md).

The same run printed these figures, which no row judges:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| top-plate extremes in the sequence (V) | 0.110 to 1.507 | -0.077 to 1.416 | 0.320 to 1.598 | sequence |
| top-plate extremes in hold (V) | 0.110 to 1.505 | -0.077 to 1.415 | 0.320 to 1.596 | sequence |
| top plates in the conversion from code 1023 to +0.5 LSB (V) | 0.299 to 1.496 | 0.209 to 1.405 | 0.389 to 1.587 | sequence |
| fall of top_p - top_n for one DIR step | 2.355 mV | 2.353 mV | 2.358 mV | sequence |
| switch on-resistance, worst of 0.2 to 1.6 V, series resistor included | 581 ohm | 663 ohm | 515 ohm | boot |
| input current in power-down | 0.004 nA | 0.002 nA | 0.017 nA | pd |
| VALID pulses while PD is high | 0 | 0 | 0 | pd |

Each ngspice run uses one thread, with eight runs at once on eight cores. The whole-circuit
benches took this much ngspice analysis time in the CI runs of 0ce28a2, d3d3a00, 58b470c and
9deada8:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| dc (16 frames) | 590, 529, 510, 900 s | 611, 522, 467, 995 s | 667, 559, 503, 1014 s |
| sequence (15 frames) | 559, 474, 458, 894 s | 543, 464, 453, 867 s | 587, 508, 454, 882 s |
| step (18 frames) | 590, 531, 509, 1012 s | | |
| wake (3 frames) | 212, 158, 159, 304 s | 156, 118, 115, 234 s | 121, 110, 104, 183 s |
| pd | 51, 50, 43, 62 s | 41, 61, 45, 99 s | 45, 49, 48, 81 s |

In the runs of d3d3a00 and 58b470c every bench kept to the 10 minutes, a third of sign-off's
30-minute time-out, that each bench is meant to keep to; in that of 0ce28a2 dc at ss_cold and
ff_hot did not, and in that of 01a9e30 (the same blocks) dc and step took up to 780 s. The runs
of 9deada8, 6ff529a and e819205 ran the decks of 58b470c unchanged and took up to 1014, 662 and
541 s, so ci:bench_time stands in signoff/pending; the machine's speed, not the circuits, sets
the spread (doc/notes/bench-time.md). The same dc deck at ff_hot took 387 s in the CI run of
6fc41ae; run side by side at the same time, it took 870 s with the netlists of 6fc41ae
(schematic comparator and switches) and 740 s with the extracted comparator
(doc/notes/bench-time.md). The flow bench took 170, 171, 167 and 239 s for the ORFS flow and
327, 414, 315 and 557 s for its transistor-level power-down run in the same four runs. With
ngspice's default of two threads a run, sixteen threads shared the eight cores and stalled each
other; doc/notes/bench-time.md gives that cause and the tolerances that were tried and left,
because each moved codes.

The crossings of the specification's ranges (slow and cold, fast and hot at 1.62 V, and the
passives against the transistors) are run outside CI by `make crossings`, which writes
doc/crossings.md; it was last run on the circuits of 0ce28a2, with the drawn blocks
extracted, and every row it runs was met there.

## Ports

| Pin | Direction | Description |
|---|---|---|
| AVDD, VSS | supply | 1.62 to 1.98 V analog supply and ground |
| DVDD | supply | logic supply; must be tied to AVDD (the logic interface runs on AVDD) |
| VREF | supply | 1.2 V CDAC reference, feeds only the bottom-plate drivers |
| INP, INN | analog in | differential input, each VCM +/- 0.6 V, and between VSS and AVDD in every state, power-down included; source impedance 0 to 1 kohm (the conversion benches drive through 1 kohm, the stress bench from 0 ohm) |
| VCM | analog out | AVDD/2 for the input driver, about 2.5 Mohm, no DC load |
| CLK | in | 2 MHz bit clock |
| RST_N | in | asynchronous reset of the logic, active low |
| START | in | conversions run while high, synchronous to CLK |
| PD | in | power-down, active high, synchronous to CLK |
| MSB_FIRST | in | static mode pin: conventional split-DAC search when high |
| CODE[9:0] | out | result, offset binary (511/512 at 0 V) |
| VALID | out | one-cycle pulse at the end of every conversion |
| CYCLES[4:0] | out | comparator decisions that the last conversion took |

After reset and after PD falls, vcm_fast precharges VCM for 4 cycles and no frame starts for
20 cycles (10 us). The sampling switches are open while idle, in reset and in power-down.

## Getting started

    make demo     # one RLSB-first conversion sequence on transistors at typical (about 8 min)
    make test     # logic tests (Icarus, Verilator) and the Python tests

`make demo` prints each conversion's code and bit-cycles as the logic in d_cosim reports it,
with the seconds since the start, and ends with a table of the 15 codes against the ideal
quantizer. It took 498 s alone on an 8-core machine at commit a13a56a, the first code
after 27 s. Both commands first install pytest, numpy and klayout from PyPI where the Python
in use lacks them (`make python-deps`).

`make` builds the d_cosim library of the logic, checks the generated array netlist and draws
the array, the comparator and the sampling switch into build/layout/ (`make layout`). `make signoff` runs the whole sign-off,
`make crossings` runs the crossing corners and rewrites doc/crossings.md, `make frame-time`
times one whole-circuit frame at tt and ss_cold, `make layout-picture` redraws
the three layout pictures in doc/blocks/, `make met5-cost` extracts one array under a met5 plane (the cost
that the array's met5 keep-out avoids, doc/blocks/cdac_layout.md), and `make search-exhaustive` runs the search against every
previous code and input. `make flow` takes the logic through the OpenROAD flow into
build/flow, `make logic-bench`, `make reset-test` and `make logic-equivalence` run the logic
benches, `make logic-budget` prints the logic's energy budget from the tt Liberty,
`make logic-spice FLOW_WORK=build/flow` runs the routed logic on transistors through the step
sequence and in power-down at tt (hours; `FRAMES=5` for the first five frames), `make model-linearity PARAMS=FILE` and `make model-spectrum PARAMS=FILE` run the
model's full linearity and long spectrum with a parameter file that the model bench wrote,
and `make plots` redraws the datasheet's plots from the run folders of `make signoff`
(matplotlib needed).

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off (`signoff run signoff/neve_sar.toml`); only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means every failure stands on signoff/pending |
| ngspice 45 with XSPICE d_cosim | all transistor benches, and the routed logic on the kit's cell netlists |
| Verilator 5 | the logic inside ngspice, and the search testbench |
| Magic 8.3 with the sky130A tech files | draws the array, the comparator and the switch from the kit's device generators, DRC and extraction |
| netgen | LVS of the drawn blocks |
| KLayout with its Python module ($PYTHON_EXE) | DRC of the drawn blocks, and their pictures |
| Icarus Verilog 12 or later | the model, the logic bench, the reset test, the encoder and decoder testbench, gate-level activity |
| OpenROAD-flow-scripts in $FLOW_HOME (Yosys, OpenROAD, OpenSTA) | the logic's flow, slack and power |
| Python 3 with numpy, pytest and klayout | bench posts, the model's driver and metrics, the array's keep-out check, and their tests (`make python-deps` installs them) |
| matplotlib (optional) | the datasheet's plots, outside CI |
| sky130A under $PDK_ROOT | device models, sky130_fd_sc_hd cells and Liberty |

`.ci/run` installs Icarus Verilog from Debian if missing and the Python packages through `make
python-deps`, takes ORFS from /opt/orfs/flow when FLOW_HOME is not set, then builds, signs off
every configuration in signoff/ with its wall and CPU time, prints the ngspice analysis time of
every run and their sum, the pending list, and the output of `make test`. The four
configurations and `make test` run side by side: the macro's on every core, each drawn block's
on two and the tests on one. On a clean clone of commit 58b470c with an empty HOME on 8 cores
it took 1419 s in all. signoff/neve_sar.toml took 1388 s (993 s for the rows, 394 s for the
four planted faults; 7155 CPU s, of which 5595 s were the ngspice analysis of its 132 runs);
beside it signoff/boot_switch.toml took 229 s, signoff/cdac_array.toml 49 s,
signoff/comparator.toml 21 s and the tests 137 s. The runs on 0ce28a2 and d3d3a00 took 1548 and
1594 s. The run on 9deada8, with the same decks on a machine that ran them at about half the
speed, took 2329 s: signoff/neve_sar.toml 2295 s (1767 s for the rows, 528 s for the faults;
12534 CPU s), signoff/boot_switch.toml 479 s and the tests 179 s. The run on 6ff529a (documents
and the pending list changed) took 1711 s, signoff/neve_sar.toml 1677 s, and the run on e819205
1554 s, signoff/neve_sar.toml 1523 s (6082 s of ngspice analysis). The rows are bound by the
whole-circuit runs over eight slots, the faults by the model bench, whose replay takes about
130 s a corner.

## Status

Every row of the specification is built, with the array, the comparator and the sampling
switches extracted; the figures here are those of the CI run of 0ce28a2, which the later runs
repeated. Two are missed because the AVDD pin also carries the logic (DVDD is tied to it).
These are the power on the steps, 3.52 uW against 2.5 uW at tt, and the power-down current at
ff_hot, about 287 nA against 100 nA. The analog part alone draws 0.60 uW and at most 1.75 nA.
The goals macro_step_power and macro_pd_current stand for these two rows in signoff/pending,
with the project's rows logic_power (2.92 uW against 1.0 uW on the steps), logic_pd_current_hot
(286 nA against 60 nA at ff_hot, mostly leakage), top_plate_parasitic (about 29 fF against the
architecture's 20 fF) and ci:bench_time (whole-circuit runs of up to 1014 s in the CI run of
9deada8 and 662 s in that of 6ff529a against their 10-minute aim, 541 s in that of e819205),
each with its reason, so `signoff run signoff/neve_sar.toml` reports SIGNOFF OPEN, not SIGNOFF
PASS; signoff/cdac_array.toml, signoff/comparator.toml and signoff/boot_switch.toml end in
SIGNOFF PASS. Six faults are planted (tests/faults/) and caught by sign-off: three in circuits
(the power-down header's phase, which fails pd_current; the comparator's output isolation tied
to vss in its layout and schematic alike, which fails pd_decay_current; a b2b driver pull-down
on b3b's input, a state-dependent crowbar that the model's parameters can't absorb, which fails
model_charge_agreement), one in the logic (Rule Y of an Encode slice on its own bit pair, which
fails logic_code_errors) and two in layout scripts (a strap of the array on the wrong group,
caught by LVS in signoff/cdac_array.toml; one finger of the comparator's input pair with its
drain on the other side, caught by LVS in signoff/comparator.toml). A seventh, the array's met5
keep-out left out of the layout script, is caught by the project's own keep-out check in `make
layout` (tests/test_cdac_layout.py).
