# Comparator

The comparator is a double-tail dynamic comparator in `cells/comparator.spice`, written by hand as one subcircuit. It fires on the falling CLK edge while comp_en is high, and an SR latch holds the result on `decision` until the next firing edge, so the logic can register it on the rising edge 250 ns later. While CLK is high or comp_en is low both stages sit in reset and only leakage flows.

## Operation

A small clock gate makes `eval = comp_en & !clk` and its complement. The enable PMOS of the NOR gate sits next to the rail, so a running CLK with comp_en low moves no charge from avdd.

The first stage is an integrating preamp. In reset, two PMOS switches precharge fp and fn to avdd. When eval rises, the tail switch connects the NMOS input pair to a long current limiter (W/L = 0.42/15, gate on avdd), and fp and fn discharge at a rate set by the pair's currents. The limiter holds the pair's source near 0.2 to 0.4 V, so the pair works with Vgs 80 to 110 mV below threshold at the input common mode, in weak inversion, with gm/Id of 21 to 26. A 2 um x 2 um NMOS gate capacitor on each of fp and fn sets the integration capacitance, which is what sets the noise. The limiter sits below the tail switch on purpose. With the switch below it, its channel floats in reset and the model kicked the pair's source above 3 V when eval rose.

The second stage is a cross-coupled latch fed from avdd through two hvt PMOS inputs whose gates are fp and fn. Nothing flows while fp and fn are high, and the latch outputs are held low in reset by two NMOS switches on eval_b. When fp and fn have dropped by about one hvt threshold (0.6 to 0.95 V over the corners), the inputs turn on and the latch regenerates. The side whose first-stage output falls faster (fp when inp > inn) wins, so outp rises and sets the NOR latch. A plain double-tail second stage with NMOS inputs in parallel with the latch was tried first. It drew a crowbar current through the latch for the whole integration, about 100 uA at ff_hot.

The output SR latch is two NOR gates set by outp and reset by outn. Both latch outputs are low through reset, so the SR latch keeps the last result. The stage that drives `decision` is a NOR of q_b and PD on the always-on AVDD, not an inverter on the switched rail. In power-down the header leaves the comparator's rail to decay through leakage over seconds, and q_b passes mid-rail on the way. The NOR holds `decision` low from the always-on side through all of it, so the logic's first gate never sees a mid-rail input (doc/notes/comparator-output-in-power-down.md).

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | CDAC top plates, each anywhere in 0.21 to 1.59 V, common mode AVDD/2 |
| clk | in | 2 MHz bit clock, reset while high, fires on the falling edge |
| comp_en | in | fires only while high, and low holds the comparator in reset |
| pd | in | buffered PD on AVDD; high holds decision low |
| decision | out | 1 when v(inp) > v(inn) at the firing edge, held until the next firing edge; 0 in power-down |
| supply | supply | switched comparator rail from the power_down header |
| avdd | supply | always-on AVDD, for the output stage alone |
| vss | supply | ground |

## Devices

All devices are 1.8 V devices with junction areas (0.29 um of diffusion on each side of the gate).

| Devices | Type | W/L (um) | Role |
|---|---|---|---|
| xin_p, xin_n | nfet_01v8 | 4 / 0.25 | input pair, weak inversion |
| xtail | nfet_01v8 | 0.42 / 0.15 | tail switch on eval |
| xlimit | nfet_01v8 | 0.42 / 15 | tail current limiter, gate on avdd |
| xpre_p, xpre_n | pfet_01v8 | 0.42 / 0.15 | precharge of fp, fn |
| xcap_p, xcap_n | nfet_01v8 | 2 / 2 | integration capacitors on fp, fn |
| xlatch_ip, xlatch_in | pfet_01v8_hvt | 0.84 / 0.15 | second-stage inputs from fp, fn |
| xlatch_pp, xlatch_pn | pfet_01v8 | 0.84 / 0.15 | latch PMOS |
| xlatch_np, xlatch_nn | nfet_01v8 | 0.42 / 0.15 | latch NMOS |
| xlatch_rp, xlatch_rn | nfet_01v8 | 0.42 / 0.15 | latch reset on eval_b |
| xgate_* | pfet_01v8_hvt, nfet_01v8 | 0.84 or 0.42 / 0.15 | clock gate (inverter, NOR2, inverter) |
| xsr_* | pfet_01v8_hvt, nfet_01v8 | 0.84 / 0.15, 0.42 / 0.15 | NOR SR latch |
| xout_pa, xout_pb | pfet_01v8_hvt | 0.84 / 0.15 | output NOR on AVDD, series pair on pd and q_b |
| xout_nq, xout_nd | nfet_01v8 | 0.42 / 0.15 | output NOR on AVDD, pull-downs on q_b and pd |

The limiter is at 15 um because the ss model of nfet_01v8 at W = 0.42 um fails its parameter check (negative Pclm) at L = 20 um. The gate of xlimit and every other device of the two stages sit on the switched rail (`supply`).

## Results

The figures in this section are from the schematic, run with `signoff sim signoff/neve_sar.toml comparator noise --corner tt,ss_cold,ff_hot` before the cell was drawn (the same command with `--schematic` now). The Layout section below gives the extracted cell's.

| Figure | Bench | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|---|
| decision time at 0.25 LSB, slowest case (ns) | comparator | 52.1 | 80.7 | 31.7 | 150 at ss_cold |
| decision time for the large inputs, slowest (ns) | comparator | 29.7 | 46.4 | 17.8 | |
| energy per decision (fJ) | comparator | 279 | 200 | 417 | about 800 at 1.8 V |
| wrong decisions | comparator | 0 | 0 | 0 | 0 |
| avdd current with comp_en low (nA) | comparator | 0.18 | 0.18 | 0.30 | small |
| differential kickback on the top plates (uV) | comparator | 1.8 | 1.6 | 1.4 | small |
| input-referred noise (uV rms) | noise | 252 | 215 | 331 | 450 (the specification's limit is 600) |
| integration time (ns) | noise | 33.7 | 70.0 | 15.5 | |
| gm of one input device (uS) | noise | 18.1 | 11.6 | 22.3 | |
| gm/Id of the input pair (1/V) | noise | 23.4 | 25.7 | 20.6 | |
| input density near 1/(2T) (nV/rtHz) | noise | 52.9 | 63.1 | 50.1 | |
| input capacitance in reset, each input (fF) | noise | 3.59 | 3.57 | 3.61 | 6 |

At 279 fJ a decision and about 5 decisions a conversion at 62.5 kS/s the comparator draws about 87 nW at tt, against its 0.25 uW share. Energy is mostly the two integration nodes charged to avdd every cycle.

The idle current is the average over four clock periods that start 1 us after comp_en falls, with CLK running. It is a little above the DC leakage (0.04 nA at tt, 0.17 nA at ff_hot) because the floating source node of the input pair is still charging then. The comparator's share of the power-down current is therefore far below the 15 nA budget. What remains is the header's own leakage, which the power_down block's bench sees.

## Benches

`benches/comparator.sp` runs 26 clock cycles in one transient. The top plates are driven through 1 kohm onto 15 pF, and clk and comp_en through 1 kohm with 1 ns edges. The cases are +/-0.25 LSB (0.585 mV) at 0.81 V, AVDD/2 and 0.99 V, +/-600 mV at AVDD/2, the top plates at the ends of their range (0.21 and 1.59 V, and 0.99/1.59, 0.21/0.81 in both orders), small inputs right after large ones of the other sign, six cycles with comp_en low and the inputs set to flip the result, and two small cases after the idle. Expected results alternate, so every cycle must move `decision`. A case is wrong if `decision` is wrong 245 ns after the firing edge or 495 ns after it. Energy is the charge from the supply source over the 18 enabled cycles, times the supply. With inp and inn swapped in the bench the count becomes 26, and the decision time runs to the next cycle.

`benches/noise.sp` gives an estimate from .noise, as its comments describe. A transient fires the comparator with +0.25 LSB and measures the integration time T, from eval rising until the latch outputs together reach 10% of AVDD, and the level of fp and fn at T/2. The first stage is then pinned at that level through 1e9 H inductors with the clock held in evaluate, and the density referred to the differential input is weighted by sinc^2(pi f T) and integrated from 1 kHz. `white_uv_rms` is the plain estimate (density near 1/(2T) times the square root of 1/(2T)), and the difference from `input_uv_rms` is mostly flicker noise. The estimate leaves out the reset noise sampled on fp and fn, the latch's own noise and the current step at the start of evaluation. In reset the bench also drives 1 A at 1 MHz into fp, fn, outp and outn in turn and prints each node's capacitance, imag(1/Z)/(2 pi f), and the differences fp less fn and outp less outn. It integrates with gear (note "comparator: noise bench stalled at the start with the extracted cell").

## Crossings

Both benches were also run once at crossings of the specification's ranges, outside CI. Nothing failed.

| Run | decision_ns | energy_fj | wrong | input_uv_rms |
|---|---|---|---|---|
| ff_hot at 1.62 V | 38.9 | 239 | 0 | 320 |
| ss_cold at 1.98 V | 65.3 | 335 | 0 | 225 |
| ss_cold at 70 C | 70.4 | 215 | 0 | 273 |
| ff_hot at 0 C | 37.0 | 365 | 0 | 252 |

## Offset

`benches/offset.sp` finds the input-referred offset at AVDD/2 by a binary search of the differential input: each step is one firing from reset, and 16 halvings of +/-60 mV leave 2 uV. signoff runs it on 20 fixed-seed mismatch draws at tt. The specification sets no limit on the untrimmed offset; the rows comparator_offset and comparator_offset_3sigma print it against a design target of 6 LSB (14 mV) and gate nothing.

| Figure | Schematic | Extracted cell | Run |
|---|---|---|---|
| mean over 20 draws | 0.26 mV | 1.55 mV | `signoff sim signoff/neve_sar.toml offset --corner tt` (`--schematic` for the schematic) |
| sigma over 20 draws | 4.54 mV (1.9 LSB) | 8.09 mV (3.5 LSB) | same |
| worst draw | 9.61 mV (4.1 LSB) | 14.49 mV (6.2 LSB) | same |
| mean plus three sigma | 13.9 mV (5.9 LSB) | 25.8 mV (11.0 LSB) | same |
| without mismatch | 0.9 uV | 0.27 mV | same, `--samples 0`; the extracted figure from the run of the Layout section |

The input pair is 1 um^2 a device, set by the 6 fF input capacitance budget of the top plate, and it dominates the offset. The offset shifts every decision of a conversion alike, because the two arrays move the top plates in opposite directions and their common mode stays at the sampled one. tests/rtl/tb_search.sv runs the search with the extracted cell's mean plus 3 sigma of offset and its worst noise estimate, and every code stays within 1 LSB of the offset-shifted ideal. On the extracted cell the stretch rows are missed: the worst draw is 14.49 mV and the mean plus 3 sigma 25.8 mV against the 14 mV target.

## Power-down

`benches/pd_decay.sp` holds 16 copies of the comparator with its power_down header, the clock gate, the enable and PD buffers and a kit buffer on `decision` as the logic's first gate, each on its own AVDD source. cmp_supply starts by .ic at eight levels from AVDD to 0, with the latch holding 1 in eight copies and 0 in the others, and PD high with CLK running. The comparator's clock comes through a kit OR gate with PD, as in the macro, and stands high in power-down. The worst AVDD current of a copy is 0.128 nA at tt, 0.109 nA at ss_cold and 0.275 nA at ff_hot on the extracted comparator (CI run of 0ce28a2). With a plain kit buffer on the clock it was 17.4, 13.4 and 38.4 nA on the schematic, almost all of it the buffer toggling at 2 MHz, and 41.6 nA at ff_hot on the extracted comparator (CI run of 01a9e30), whose clock wiring the buffer also charged. The same bench gave 22.7 uA at ff_hot on the first circuit, whose output inverter sat on the switched rail.

## Layout

`scripts/comparator_layout.tcl` draws the cell in Magic from the kit's device generators (`make build/layout/comparator.gds`), wired with straight li, met1, met2 and met3. Every device keeps its schematic size. The cell is 17.7 um x 24.5 um, 436.7 um^2 as signoff measures it (comparator.area_um2). It is drawn in rows, mirrored about a vertical axis with the p side on the left, from the bottom:

| Rows | Devices |
|---|---|
| vss rail, row A | xlimit (15 um long, across the cell) and xtail |
| substrate ring | the input pair as a cross-quad, two rows of dummy, finger, finger, dummy; xcap_p and xcap_n outside the ring, left and right |
| vss rail, row D | xlatch_rp, xlatch_np, xlatch_nn, xlatch_rn |
| row E, supply n-well | xpre_p, xlatch_ip, xlatch_pp and their mirror images |
| supply rail with n-tap | |
| rows F and G | clock gate on the left, SR latch in the middle (reset half left, set half right), output NOR on the right with its PMOS in an n-well of its own on avdd |
| vss rail | |

Each input device is two fingers of 2/0.25 um on opposite corners of the quad, so xin_p and xin_n share one centroid; the four dummies have gate, drain and source on vss and LVS drops them. Each terminal has a met1 stub to a met2 track beside its row, and met3 verticals join the rows. fp, fn, outp and outn are mirror images of each other in layers and lengths, except where they cross: the drains cross once in the quad and the latch outputs once between rows D and E, each on two adjacent tracks. The latch crossing lies between two vss shields, which keep eval and eval_b off the latch outputs.

![Comparator layout](comparator_layout.png)

The ports are met3 labels in the schematic's order:

| Port | Where |
|---|---|
| inp, inn | met3 verticals over the quad, x = -1.3 and +1.3 um |
| clk, comp_en, pd | met3 pads on the gate columns of the clock gate and the output NOR, near the top |
| decision | met3 vertical at x = 4.8 um in the logic rows |
| supply, vss | met3 verticals at x = -6.3 and +7.8 um, from the bottom rail up |
| avdd | met3 pad on the avdd n-tap, right of the logic rows |

### Checks and extracted figures

`signoff run signoff/comparator.toml -j 3` ends in SIGNOFF PASS: no DRC violation in KLayout or Magic, LVS matches with 36 devices and 9 ports, extraction gives 68.2 fF of wiring capacitance (comparator.wiring_fF), comparator_noise is met at all three corners on the extracted cell, and the planted fault (one finger of xin_p with its drain on the fn track) is caught by LVS. The CI run of 0ce28a2 gave the same checks and figures.

The noise bench prints the node capacitances in reset. From the same run, with the schematic's values from `signoff sim signoff/neve_sar.toml noise --corner tt,ss_cold,ff_hot` for comparison:

| Capacitance in reset | tt | ss_cold | ff_hot | Schematic, tt |
|---|---|---|---|---|
| input, each (fF) | 5.93 | 5.91 | 5.96 | 3.59 |
| fp (fF) | 52.05 | 48.87 | 55.06 | 44.82 |
| fn (fF) | 52.01 | 48.83 | 55.02 | 44.82 |
| fp less fn (aF) | 42.4 | 46.0 | 39.3 | 0.0 |
| outp (fF) | 9.24 | 9.33 | 9.19 | 3.67 |
| outn (fF) | 9.03 | 9.12 | 8.96 | 3.67 |
| outp less outn (aF) | 212 | 205 | 228 | 0.0 |

Noise on the extracted comparator, same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| input-referred noise (uV rms), limit 600 | 228.8 | 199.1 | 284.7 |
| white estimate (uV rms) | 178.0 | 151.1 | 235.2 |
| integration time (ns) | 46.7 | 94.4 | 23.6 |
| gm of one input device (uS) | 17.8 | 11.2 | 22.3 |
| gm/Id of the input pair (1/V) | 23.2 | 25.4 | 20.6 |
| input density near 1/(2T) (nV/rtHz) | 54.4 | 65.6 | 51.1 |

The wiring adds 7.2 fF to fp and fn at tt, which lengthens the integration from 33.7 to 46.7 ns and lowers the noise from 252 to 229 uV. The latch outputs carry 5.6 fF of wiring, mostly their met3 verticals to the SR latch.

The comparator and offset benches were also run once on the extracted cell, outside signoff, from a configuration that copies signoff/comparator.toml, adds those two benches and lists boot_switch as a schematic (`signoff sim CONFIG comparator --corner tt,ss_cold,ff_hot` and `signoff sim CONFIG offset --corner tt --samples 0`):

| Figure | tt | ss_cold | ff_hot | Schematic, tt |
|---|---|---|---|---|
| decision time at 0.25 LSB, slowest case (ns) | 71.6 | 108.6 | 46.4 | 52.1 |
| energy per decision (fJ) | 434 | 324 | 613 | 279 |
| wrong decisions | 0 | 0 | 0 | 0 |
| offset without mismatch (mV) | 0.27 | | | 0.0009 |

The decision time stays within the 150 ns target at ss_cold. At 434 fJ and about 5 decisions a conversion the comparator draws about 136 nW at tt, within its 0.25 uW share. The offset without mismatch comes from what is not mirrored, chiefly the latch outputs' coupling to eval and eval_b in the logic rows; it is 0.12 LSB, against a sigma of 8.09 mV from mismatch (Offset, above). Without the shields about the latch crossing, the extracted comparator resolved every 0.25 LSB case to 0 (note "comparator: latch outputs kicked apart by the clocks"), and with the inputs' verticals run down to the cell's edge the input took 6.86 fF (note "comparator: input capacitance of the input wiring").

### Offset against input capacitance

The input pair stays at 4/0.25 um, 1 um^2 a device, drawn as two fingers of 2/0.25 um a side. Over the offset bench's 20 draws at tt its offset sigma was 4.54 mV on the schematic and 8.09 mV on the extracted cell; the kit's threshold mismatch puts the true figure near 6 to 7 mV, and twenty draws fix a sigma only to about 16 % (note "comparator: offset sigma on the drawn cell"). A sigma of one LSB, 2.34 mV, would need about (8.09 / 2.34)^2 = 12 times the gate area, and the input capacitance grows with it: some 40 fF more on each top plate from the devices alone. The top plate already carries 28 to 29 fF against the architecture's 20 fF budget (the array's 9.7 fF, the drawn switch's 10 to 11 fF, this cell's 5.9 fF and the 2.4 fF route; top_plate bench, CI run of 0ce28a2), and each 20 fF costs about 0.6 LSB of gain error at 7/8 of full scale. The search tolerates the present offset: tests/rtl/tb_search.sv runs with mean plus 3 sigma of the extracted run (CI run of 0ce28a2), +/-11.03 LSB, and every code stays within 1 LSB of the offset-shifted ideal in both modes (`make rtl-tests`). The pair keeps its size and the offset stays untrimmed; the price is an offset error of up to about 11 LSB, which the specification does not bound.

## Not covered yet

- The noise figure leaves out the terms named above.
