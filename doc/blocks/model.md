# Real-number model

model/neve_sar_model.sv is a SystemVerilog model of the whole macro around the unchanged
conversion logic (rtl/sar_logic.sv with its Encode, Decode and clock-gate modules). The analog
part is a set of equations evaluated at events: a DAC line, `sample` or an input pin moves, or
the comparator fires on the falling clock edge. It runs in Icarus; model/tb_model.sv drives it
with steps, a coherent tone or a slow ramp and writes one line a frame.

## Equations

| Part | Equation | Parameters |
|---|---|---|
| Tracking | T = pin, while `sample` is high | |
| Sampling edge | T = pin + pedestal + sqrt(kT/C_T) x gaussian, and the plate's charge Q = C_T T - sum C_k B_k is kept | pedestal_p/n, temperature, C_T = sum C_k + cpar |
| Floating top plate | T = (Q + sum C_k B_k) / C_T, charge conservation over the 18 groups of a side | c_{p,n}_k, cpar_{p,n} |
| Bottom plates | B_k = VREF when the group's line is 1 on the up array (top_n), 0 on the down array (top_p); else 0 | vref |
| Comparator | decision = (T_p - T_n + offset + noise x gaussian) > 0 on the falling clock edge | offset, noise |
| VREF charge of one event, group k at VREF after it | dQ_k = C_k (dB_k - dT) + cb_k dB_k + sum_j cbb_kj (dB_k - dB_j), plus q_rise or q_fall of each moved driver | cb, cbb, q_rise, q_fall |
| Static current | VREF and AVDD charge grow by I t while PD is low | i_vref_static, i_avdd_static |
| AVDD events | q_avdd_sample at each sampling edge, q_avdd_decision at each decision | |

Groups 0 to 15 are b9a, b9b down to b2a, b2b on DAC lines 0 to 15; group 16 is b1 (line 16 on
the up array, line 17 on the down array) and group 17 the extra unit (LSB, line 18, on the up
array, DIR, line 19, on the down array). The noise generator is a seeded xorshift32 with a
Box-Muller transform, so a run repeats exactly on any simulator. A parameter file must name
every parameter once; a missing, repeated, unknown or unreadable entry stops the run.

## Parameters

benches/model_bench.py makes every parameter at the corner that signoff runs, from the
corner's header and netlist (the extracted array where the array is drawn). No parameter is
typed in.

| Parameters | Bench | How |
|---|---|---|
| c_k, cb_k, cbb_kj | benches/model/array.sp | AC at 100 kHz on the array: 1 V on the top plate gives each group's coupling; 1 V on one bottom plate gives its whole capacitance and its coupling to every other group; the rest is to ground |
| cpar, pedestal, i_vref_static, i_avdd_static, q_avdd_sample | benches/model/top.sp | the analog top with lines at S0: track, open, hold; then AC on each held plate for its whole capacitance less the couplings |
| q_rise, q_fall | benches/model/driver.sp | each driver line moved with the top plates held; the charge less the capacitor charge of that move |
| noise | benches/noise.sp | the comparator noise bench (.noise estimate) |
| offset | benches/offset.sp | the comparator offset bench, nominal devices |
| q_avdd_decision | benches/comparator.sp | the comparator energy per decision over AVDD |
| temperature | the corner's | kT/C noise |

At tt the unit group coupling is 36.2 fF and b9a 4.62 pF, the top-plate parasitic 23.3 fF a
side, the pedestal -1.23 mV, the comparator noise 252 uV rms and the static AVDD current 180
nA (model.params of the tt run below). With the comparator and switches drawn, the model
bench of the CI run of 0ce28a2 took a top-plate parasitic of 28.5 and 28.7 fF, a pedestal of
-1.30 mV and a comparator noise of 229 uV rms at tt. Bottom-to-bottom coupling inside the array is large (b9a
to the other groups about 1.3 pF in all): without the cbb terms the model could not follow a
move of one group against its neighbours.

## Model bench

The command bench `model` (signoff/neve_sar.toml) runs once a corner:

1. the block benches above write model.params;
2. the model runs the step bench's sequence (input levels and mode read from benches/step.sp)
   and then its RLSB-first half again, writing each DAC, `sample`, `comp_en` and `vcm_fast`
   change;
3. the transistor reference replays those lines into the analog top (sar_analog: boot
   switches, drivers, extracted arrays, comparator, divider, power-down and the kit cells of
   the logic interface), with the whole circuit's 0.61 ns logic delay, 0.5 ns edges and a kit
   buffer on `decision`. Only the logic is left out; the lines come from the same logic in
   the model. ngspice runs it with reltol 1e-4, gear and a largest step of 20 ns;
4. charge_error_pct compares the mean VREF charge per conversion of the eight steps after the
   warm-up frame, each over the window from 1.75 us before its sampling edge to 14.25 us after;
5. the model alone runs a 4096-sample coherent tone (67 cycles, 1022 Hz, half an LSB below
   full scale, RLSB-first) for sndr_db, and the step sequence shifted to seven operating
   codes for the charge per conversion in both modes.

The bench writes nothing outside its run folder and shares no file with other benches.

## Results

From `signoff sim signoff/neve_sar.toml model --corner C` on this tree, one run a corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model charge per conversion, +/-3 LSB steps, RLSB-first (pC) | 0.6836 | 0.7316 | 0.6400 |
| transistor charge, same lines (pC) | 0.6822 | 0.7287 | 0.6405 |
| charge_error_pct (limit 15 %) | 0.21 | 0.40 | 0.07 |
| sndr_db, 1 kHz full-scale tone, 4096 samples (stretch, limit 58 dB) | 61.01 | 61.36 | 60.48 |
| enob | 9.84 | 9.90 | 9.75 |
| model charge per conversion, MSB-first, same steps (pC) | 31.62 | 34.85 | 28.70 |

Charge per conversion against operating code, +/-3 LSB steps about mid-scale plus the
offset, model at tt (pC):

| Offset (LSB) | -256 | -64 | -16 | 0 | +16 | +64 | +256 |
|---|---|---|---|---|---|---|---|
| RLSB-first | 13.12 | 14.31 | 5.21 | 0.68 | 4.72 | 14.74 | 13.58 |
| MSB-first | 30.03 | 31.57 | 31.45 | 31.62 | 32.83 | 32.93 | 30.96 |

The steps at +/-16, +/-64 and +/-256 LSB cross a carry of the binary code (575/576, for
example), where the recoded state moves a large group; mid-scale is the cheapest point
because the recoded state of 511 and 512 is S0. The specification's row sits at mid-scale.

The point 64 LSB above mid-scale was checked against the transistors once, with
`python3 benches/model_bench.py --offset 64 --only-replay` and the tt header and netlist that
signoff wrote for the tt run: model 14.736 pC, transistors 14.713 pC, 0.16 % apart (codes
572, 575, 578; first frame left out).

## Linearity and spectrum

`make model-linearity PARAMS=FILE` runs a slow ramp over every code (16 samples a code, two
codes of overrange at each end) in both modes and writes DNL and INL tables and a plot;
`make model-spectrum PARAMS=FILE` runs a 16384-sample tone. With the tt parameters of the run
above (noise on, seed 1):

| Figure | RLSB-first | MSB-first |
|---|---|---|
| worst DNL (LSB) | -0.374 at code 499 | -0.312 at code 218 |
| worst INL (LSB) | -0.432 at code 444 | -0.329 at code 670 |
| missing codes | 0 | 0 |

The 16384-sample spectrum (263 cycles, 1003 Hz, RLSB-first) with the same parameters gave an
SNDR of 61.00 dB, an ENOB of 9.84 bits and an SFDR of 80.3 dB. No run of either target failed.

With the comparator noise at 0.11 LSB rms, 16 samples a code leave a DNL scatter of about
0.1 LSB; the array's mismatch is not in the model (its group weights are nominal), and the
transistor bench cdac_dnl draws it at the MSB carries.

## Tests

tests/test_model.py checks the model against hand-worked answers with the ideal parameters
(model/ideal.params, written by model/ideal_params.py): the codes and the charge of one
LSB pulse on the step sequence, the same with parasitics, static currents and overhead, the
bottom-to-bottom coupling, a short tone, a ramp, the line file, and bad parameter and input
files that must stop the run. tests/model/tb_model_sides.sv checks the sign conventions of
each side with single moves. tests/test_adc_metrics.py checks the spectrum and linearity
code with signals of known answer.
