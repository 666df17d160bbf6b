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
bench. The capacitor array is drawn in Magic, checked with DRC and netgen LVS, and its
capacitance-only extraction is what every whole-circuit bench simulates. The real-number
model, the logic's Icarus bench and its flow are not built yet (see [Status](#status)).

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
| boot_switch | cells/boot_switch.spice | bootstrapped NMOS sampling switch (15 um) with a 300 fF boost capacitor and a 450 ohm res_high_po in series with the pin |
| cdac_array | cells/cdac_array.spice, scripts/cdac_layout.tcl | one side, 512 units in a common-centroid map with a dummy ring; netlist and layout both come from the map of scripts/cdac_map.py |
| cdac_driver | cells/cdac_driver.spice | 18 bottom-plate inverters on VREF |
| comparator | cells/comparator.spice | double-tail dynamic comparator, input pair in weak inversion, clock gate, SR latch, output NOR on AVDD that holds `decision` low in power-down |
| vcm_divider | cells/vcm_divider.spice | two 5 Mohm res_xhigh_po strings; for wake-up each string's seven segments are put in parallel, so the precharge level is the main string's own |
| power_down | cells/power_down.spice | divider header and footer, VCM clamp, comparator supply header |
| sar_analog | cells/sar_analog.spice | analog top: the cells above, the logic interface on kit cells, 2.4 fF for the top-plate route from the array to the comparator and switches (30 um of 0.3 um met4) |
| sar_logic | rtl/sar_logic.sv, rtl/rlsb_encode.sv, rtl/rlsb_decode.sv | frame, range decision, Encode and Decode modules, LSB-first and MSB-first searches, power-down |

The design of each block, with its devices and block-level figures, is in doc/blocks/. Each
design failure met on the way has a short note in doc/notes/, and doc/design_review.rst keeps
the review table.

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

## Results

The figures below come from one run of `.ci/run` on a clean clone of this commit, signoff
run of signoff/neve_sar.toml (report in build/signoff/neve_sar/spec/table.md and
values.csv), with every analog block as transistors and the logic in d_cosim. The capacitor
array in every one of these runs is the extracted layout (capacitance only); the other
blocks are schematics with estimated wire loads. No figure comes from a model. The
specification's limits are in signoff/neve_sar.limits.toml.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| dc_inputs: worst code error, 8 DC inputs twice | at most 2 LSB | 1 | 1 | 1 | dc |
| conversion_typical and conversion_corners: RLSB-first sequence, every code | at most 2 LSB | 1 | 1 | 1 | sequence |
| step_charge_ratio: RLSB-first over MSB-first reference charge, +/-3 LSB steps | at most 0.30 | 0.0217 | | | step |
| step_power: AVDD plus VREF on the same steps | at most 2.5 uW | 0.512 uW | | | step |
| wake_first_code: first conversion 10 us after PD falls | at most 2 LSB | 1 | 1 | 1 | wake |
| vcm_startup: VCM within 1 mV after PD falls | at most 10 us | 1.39 us | 1.71 us | 1.15 us | wake |
| pd_current: AVDD plus VREF in power-down | at most 100 nA | 15.3 nA | 12.0 nA | 36.3 nA | pd |
| pd_current_hot_typical (stretch): tt at 70 C | at most 20 nA | 17.4 nA | | | pd |
| comparator_noise: input-referred, estimated from .noise | at most 600 uV | 252 uV | 215 uV | 331 uV | noise |
| msb_dnl: worst DNL at the MSB carries, 20 mismatch draws | at most 0.8 LSB | 0.117 LSB | | | cdac_dnl |

The noise figure is an estimate from .noise of the first stage at its integration operating
point over the integration time taken from a transient, because ngspice has no periodic
noise analysis. msb_dnl takes the extracted array with the kit's MIM mismatch, the drivers
and the comparator's input capacitance. signoff's table labels every row of this
configuration "met on the schematic", because the configuration is of kind models; the
array inside it is the extracted one all the same (the `layout` key of cdac_array).

The array alone has a configuration of its own, signoff/cdac_array.toml, with its own bench
driving the array's pins from bench sources. The same CI run gave:

| Check or row | Result |
|---|---|
| DRC (KLayout on one thread, and Magic) | no violation |
| LVS (netgen) | match, 624 devices, 20 ports |
| msb_dnl on the extracted array alone, 20 draws at tt (limit 0.8 LSB) | 0.046 to 0.101 LSB |
| top-plate capacitance to fixed nodes, each side | array 9.7 fF; 18.1 fF with the bench's 2.4 fF route and 6 fF for the comparator input |
| layout fault (a strap landing on the wrong group) | caught by LVS |
| area | 28,397 um^2 (201.8 um x 140.7 um) |

The architecture budgets 20 fF of top-plate parasitic on each side. The extracted array's
9.7 fF, the 2.4 fF route, the comparator's 3.6 fF input (doc/blocks/comparator.md) and the
sampling switch's 8.0 fF top-plate junction (doc/notes/boot_switch-top-plate-junction.md)
add up to about 24 fF, over that budget. The DC rows are met with it at every corner.

Rows of the project's own configuration, from cases of the design review (doc/design_review.rst):

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| vcm_settle_mismatch: VCM within 1 mV, worst of 20 mismatch draws | at most 10 us | 1.54 us (worst of the three corners, at ss_cold) | | | divider |
| pd_decay_current: comparator, its header and the logic's first gate over the decay of the switched supply | at most 100 nA | 17.4 nA | 13.4 nA | 38.4 nA | pd_decay |
| switch_stress: longest time a terminal pair of the sampling switch is above 1.98 V, full-scale steps from 0 ohm | at most 1 ns | 0.08 ns | 0 ns | 0.29 ns | boot |
| comparator_offset (stretch): worst of 20 draws, a design target of 6 LSB | at most 14 mV | 9.61 mV | | | offset |
| comparator_offset_3sigma (stretch) | at most 14 mV | 13.87 mV | | | offset |
| front_end_offset_3sigma (stretch): comparator less the switch pair's pedestal difference | at most 14 mV | 13.88 mV | | | offset |

The macro's untrimmed offset is that of the comparator: over the 20 draws at tt the mean is
0.26 mV and the sigma 4.54 mV, so the mean plus 3 sigma is 13.87 mV (5.9 LSB). The
sampling-switch pair's pedestal difference adds almost nothing (sigma 4.54 mV, mean plus 3
sigma 13.88 mV with it). signoff's 3sigma rows print the mean plus and minus 3 sigma. The search tolerates
such an offset. tests/rtl/tb_search.sv runs with an offset of +/-5.81 LSB and the comparator's
noise (0.141 LSB rms, seeded), and every code stays within 1 LSB of the offset-shifted ideal
in both modes (`make rtl-tests`).

The same run printed these figures, which no row judges:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| top-plate extremes in the sequence (V) | 0.109 to 1.508 | -0.078 to 1.417 | 0.320 to 1.599 | sequence |
| top-plate extremes in hold (V) | 0.109 to 1.506 | -0.078 to 1.416 | 0.320 to 1.596 | sequence |
| top plates in the conversion from code 1023 to +0.5 LSB (V) | 0.299 to 1.498 | 0.210 to 1.407 | 0.389 to 1.587 | sequence |
| fall of top_p - top_n for one DIR step | 2.346 mV | 2.346 mV | 2.347 mV | sequence |
| switch on-resistance, worst of 0.2 to 1.6 V, series resistor included | 575 ohm | 651 ohm | 512 ohm | boot |
| input current in power-down | 0.003 nA | 0.002 nA | 0.016 nA | pd |
| VALID pulses while PD is high | 0 | 0 | 0 | pd |

The logic's own power on DVDD is not seen in ngspice, where the logic runs in d_cosim; its
figure waits for the flow. One whole-circuit frame (16 us) took about 55 s of transient time
at each corner in that run, with eight runs in parallel on eight cores (sequence bench: 844 s
for 15 frames at tt, 810 s at ss_cold, 830 s at ff_hot). The whole of `.ci/run` took
25 minutes (1480 s), 27 s of it for the array's configuration.

The crossings of the specification's ranges (slow and cold, fast and hot at 1.62 V, and the
passives against the transistors) are run outside CI by `make crossings`, which writes
doc/crossings.md; every row it runs was met there.

## Getting started

    make demo     # one RLSB-first conversion sequence on transistors at typical (about 8 min)
    make test     # logic tests (Icarus, Verilator) and the Python tests

`make` builds the d_cosim library of the logic, checks the generated array netlist and draws
the array into build/layout/ (`make layout`). `make signoff` runs the whole sign-off,
`make crossings` runs the crossing corners and rewrites doc/crossings.md, `make frame-time`
times one whole-circuit frame at tt and ss_cold, `make layout-picture` redraws
doc/blocks/cdac_layout.png, and `make search-exhaustive` runs the search against every
previous code and input.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off (`signoff run signoff/neve_sar.toml`); only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means every failure stands on signoff/pending |
| ngspice 45 with XSPICE d_cosim | all transistor benches |
| Verilator 5 | the logic inside ngspice, and the search testbench |
| Magic 8.3 with the sky130A tech files | draws the array from the kit's MIM generator, DRC and extraction |
| netgen | LVS of the array |
| KLayout with its Python module ($PYTHON_EXE) | DRC of the array, and its picture |
| Icarus Verilog 12 or later | encoder and decoder testbench |
| Python 3 with numpy and pytest | bench posts and their tests |
| sky130A under $PDK_ROOT | device models and sky130_fd_sc_hd cells |

`.ci/run` installs pytest and numpy from PyPI and Icarus Verilog from Debian if missing, then
builds, signs off every configuration in signoff/ with each one's time, prints the pending
list and each run's CPU time, and runs `make test`.

## Status

Rows and parts that are not met or not built stand in signoff/pending with a reason, and
`signoff run signoff/neve_sar.toml` reports SIGNOFF OPEN while any does;
`signoff run signoff/cdac_array.toml` ends in SIGNOFF PASS. Not built yet: the real-number
model and its bench, the Icarus bench around the model, the reset test, the OpenROAD flow
of the logic with its power, clock gating of the logic, and the faults that go with those
parts. Three faults are planted (tests/faults/): two in circuits (the power-down header's
phase, and the comparator's output isolation tied off) and one in the layout script.
