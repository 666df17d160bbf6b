# Conversion logic

The conversion logic is `rtl/sar_logic.sv` with the Encode and Decode slices in `rtl/rlsb_encode.sv` and `rtl/rlsb_decode.sv`, the clock gate in `rtl/clock_gate.sv` and the frame counter's flip-flop in `rtl/frame_flop.sv`. It runs the 32-cycle frame, takes the range decision at S0, runs the RLSB-first or MSB-first search and posts CODE, CYCLES and VALID. In ngspice the same RTL runs in d_cosim through `rtl/sar_cosim.sv`. This document covers the search state, the clocking, the energy budget and the benches around the logic.

## Search state

The search holds no bounds. Its state is the DAC register itself (the split halves of bits 9 to 1, the LSB and DIR), a bit position, the phase and four flags (upward, the range decision, whether the bit under trial moved from 1/2, and comp_en). Every decision so far leaves an interval of codes, and the trial sequence needs it in three places only, each of which follows from the DAC register:

- While the search steps LSB-first toward the MSB, one end of the interval is the last threshold passed, which is the DAC's own value, and the other is the end of the range half.
- A trial against the search direction, or a candidate bit beyond the range, leaves the block below the candidate bit: 2^k codes, or 2^(k-1) when the bit moved from 1/2. The conventional search of that block is then a plain SAR on the two-state bits below the bit. Each of its trials sets the decided bit to the decision and moves the bit below it, and no trial in it has a known answer.
- The result is the DAC's value on the last decision edge with bit 0 replaced by the last decision, or the DAC's value when a DIR trial or a trial of one code ends the search, or the range's end when a candidate runs into it.

The skips of the earlier RTL (DIR = 1 when the start is at the top of its range, DIR = 0 when the start is at its floor) are equality tests on the previous code, which holds still during a search. In MSB-first mode every trial sets one bit to its decision and leaves the halves below it. CYCLES is the count of decisions of the search, held in the search control bank. That count also ends a search on its 28th decision, which is the frame's last edge. No search comes near it: the range decision, two DIR trials, at most ten steps toward the MSB and a block of at most nine bits make 22, and the benches saw at most 18.

That this gives the same pins as the RTL with bounds is shown by the comparison below, not by a proof: random decisions in Icarus, Verilator and d_cosim, every previous code to every input in `make search-exhaustive`, and the comparator offset and noise runs of `make rtl-tests`.

## Clocking

CLK drives one cell, the root clock gate. Behind it sit the frame counter's bit 0, the falling-edge register of `sample`, and the control and search gates. Each further gate sits behind one of those. A gate is the kit's latch clock gate (`rtl/clock_gate.sv`, a latch open while its clock is low and an AND; `flow/clock_gate.sv` maps it to `sky130_fd_sc_hd__dlclkp`), and its enable is true on every edge where one of its registers can change.

| Gate | Clock | Enabled on | Registers | Flip-flops |
|---|---|---|---|---|
| root | CLK | every edge, except in power-down once the banks are parked | frame counter bit 0, sample | 2 |
| control | root | reset, PD and the edge after it, outside frames, cycles 2 and 31, the last edge of a search and the edge after it | in_frame, sample_request, valid, powered_down | 4 |
| wake (behind control) | control | reset, the 20 edges after PD falls or reset, the first PD edge | wake_count, vcm_fast | 6 |
| result (behind control) | control | reset, the last edge of a search, the first PD edge with a previous code other than 512 | code, cycles, previous_mid | 16 |
| search | root | reset, the range edge of cycle 3 and every search edge | phase, dir, upward, range_high, from_half, position, decisions, comp_en | 17 |
| high (behind search) | search | reset, edges that change DAC bits 9 to 5 | bits 9 to 5 of the DAC | 10 |
| low (behind search) | search | reset, edges that change DAC bits 4 to 1 or the LSB | bits 4 to 1 and the LSB of the DAC | 9 |

The frame counter ripples. Bit 0 toggles on the root clock inside a frame, and each further bit is a flip-flop clocked by the inverted output of the bit below it (`rtl/frame_flop.sv`; in the flow the kit's `dfrbp_1`, whose Q_N drives the next clock pin and nothing else). Outside a frame the counter reads 0. PD clears bit 0 through its data input and the ripple bits through their asynchronous clear, which is the `powered_down` register, so the clear starts on the first PD edge and ends on the first edge after PD falls. In the SDC each ripple bit is a generated clock of half the rate of the one before.

In power-down the root gate closes one edge after PD rises, once every bank has parked, and it opens on the first edge after PD falls: its enable is `!pd || !powered_down`, latched while CLK is low. Nothing but the root gate then sees CLK. `previous_mid` stands for the previous code 512 after reset and power-down, so the result bank holds one code register instead of two.

Every enable is also true while RST_N is low. In hardware this isn't needed because the reset is asynchronous. However, the whole-circuit benches hold RST_N low from time zero, and Verilator then sees no falling reset edge, so in d_cosim the registers are reset by clock edges only.

The search gate is a `dlclkp_2`: its clock, with no tree behind it, drives 17 flip-flops and two gates, and a `dlclkp_1` left it at 1.62 ns of slew at ss against the Liberty's 1.5 ns in one flow run. The other gates are `dlclkp_1`.

## Energy budget

The budget is 16 pJ a conversion, 1.0 uW at 62.5 kS/s, one 32-cycle frame a conversion. The table is `make logic-budget`: `flow/energy_budget.py` takes each part's energy per event from the tt_025C_1v80 Liberty (a clock pin's internal energy for a full cycle plus its own capacitance, or an output's mean internal energy plus half its load times V squared), and the events per frame on the RLSB-first step sequence come from `flow/tb_events.sv`, the flow's activity bench on the RTL with counters on each gated clock and register bank (`flow/energy_budget.csv`). Loads are the Liberty's pin capacitances plus an estimate of the wire. The search logic is an allowance of 100 node transitions a trial, not a count.

| part | cell and pin | kind | events per frame | fJ per event | pJ per frame |
|---|---|---|---:|---:|---:|
| clock pin and root gate | dlclkp_1 CLK | clock | 32 | 40.226 | 1.2872 |
| root clock net (4 sinks) | dlclkp_1 GCLK | toggle | 64 | 50.376 | 3.2241 |
| frame counter bit 0 clock | dfrbp_1 CLK | clock | 32 | 46.415 | 1.4853 |
| frame counter bit 0 Q | dfrbp_1 CLK->Q | toggle | 32 | 26.046 | 0.8335 |
| frame counter bit 0 Q_N | dfrbp_1 CLK->Q_N | toggle | 32 | 7.855 | 0.2514 |
| ripple bits clock | dfrbp_1 CLK | clock | 30 | 46.279 | 1.3884 |
| ripple bits Q | dfrbp_1 CLK->Q | toggle | 30 | 19.214 | 0.5764 |
| ripple bits Q_N | dfrbp_1 CLK->Q_N | toggle | 30 | 7.930 | 0.2379 |
| counter next state and frame decode | nand2_1 A->Y | toggle | 96 | 9.091 | 0.8728 |
| sample register clock | dfrtn_1 CLK_N | clock | 32 | 46.523 | 1.4887 |
| sample output | dfrtn_1 CLK_N->Q | toggle | 2 | 53.034 | 0.1061 |
| control gate clock pin | dlclkp_1 CLK | clock | 32 | 39.255 | 1.2561 |
| control clock net | dlclkp_1 GCLK | toggle | 8 | 41.843 | 0.3347 |
| control bank clock | dfrtp_1 CLK | clock | 16 | 46.405 | 0.7425 |
| control bank outputs | dfrtp_1 CLK->Q | toggle | 4 | 31.372 | 0.1255 |
| wake and result gate clock pins | dlclkp_1 CLK | clock | 8 | 39.255 | 0.3140 |
| result clock net | dlclkp_1 GCLK | toggle | 2 | 74.076 | 0.1482 |
| result bank clock | dfrtp_1 CLK | clock | 16 | 46.405 | 0.7425 |
| result bank outputs | dfrtp_1 CLK->Q | toggle | 7.78 | 59.375 | 0.4619 |
| search gate clock pin | dlclkp_2 CLK | clock | 32 | 39.247 | 1.2559 |
| search clock net (19 sinks) | dlclkp_2 GCLK | toggle | 10.22 | 103.708 | 1.0599 |
| search control bank clock | dfrtp_1 CLK | clock | 86.9 | 46.533 | 4.0437 |
| search control bank outputs | dfrtp_1 CLK->Q | toggle | 20.56 | 31.219 | 0.6419 |
| DAC gate clock pins | dlclkp_1 CLK | clock | 10.22 | 39.376 | 0.4024 |
| DAC clock nets | dlclkp_1 GCLK | toggle | 7.78 | 49.780 | 0.3873 |
| DAC register clock | dfrtp_1 CLK | clock | 35 | 46.533 | 1.6287 |
| DAC lines | dfrtp_1 CLK->Q | toggle | 6.44 | 51.028 | 0.3286 |
| search logic (100 transitions a trial) | nand2_1 A->Y | toggle | 411 | 9.091 | 3.7365 |
| total | | | | | 29.3620 |

Average power at 62.5 kS/s: 1.84 uW.

The parts that run on every edge, whatever the search does, come to 14.3 pJ: the root gate and its net 4.5 pJ, the frame counter and its decode 5.6 pJ, the `sample` register 1.6 pJ, and the clock pins of the control and search gates 2.5 pJ. That is 89 % of the 16 pJ before a single trial. A search of 4.1 decisions on these steps (5.1 search edges a frame) then clocks the 17 flip-flops of the search control bank and the DAC bank it touches, 8.5 pJ with their clock nets, the control and result banks take 2.9 pJ, and the budget is spent twice over with the search logic at 100 transitions a trial. The flow measures 2.92 uW, 46.8 pJ a frame (`doc/blocks/flow.md`); the difference is in the search logic, which makes about 1100 transitions a frame in the gate-level run instead of 411, and in hold and port buffers. `doc/notes/logic-power.md` compares the flow's split with this table for each attempt.

## Equivalence with the earlier RTL

`tests/logic/run_equivalence.sh` (`make logic-equivalence`) compares the RTL with the RTL of revision 4571811, the last one with bounds and without clock gating. That copy is extracted with `git show`, and its modules are renamed inside the build folder. Three comparisons are run:

- `tests/logic/tb_equivalence.sv` drives both designs with the same random inputs (decision changes at random times in either half of the cycle, PD, RST_N and START at random points within a cycle, MSB_FIRST now and then) and compares all 39 output bits every 5 ns, never on an edge. This runs in Icarus and in Verilator.
- d_cosim: both designs are built as d_cosim libraries by their own `scripts/build_cosim.sh`, and each runs alone in ngspice for 2000 cycles of fixed inputs (two resets, PD pulses at varying points of the frame, a mode change, and a decision made from three unrelated square waves). Every output event is written to a VCD and the two files are compared as text. The two libraries can't share one ngspice run, because two d_cosim instances in one netlist crashed ngspice 45 here.

| Run | Cycles | Checks | Mismatches | Conversions | Searches started |
|---|---|---|---|---|---|
| Icarus | 20000 | 2187477 compares | 0 | 537 | 564 |
| Verilator | 20000 | 2187477 compares | 0 | 537 | 564 |
| d_cosim in ngspice | 2000 | 9756 event times | 0 differing lines | 45 | 51 |

In the random runs, 26 of the 94 PD pulses came in the middle of a search, and there were 4 resets. `tests/logic/run_equivalence.sh build/logic` took 45 s in all. The Verilator bench of that run was also run by hand for 300000 cycles with the seeds 7, 99 and 12345: 0 mismatches in 33106955, 33249616 and 33093682 compares, over 8320, 8282 and 8313 conversions with 311, 314 and 323 PD pulses in a search.

The d_cosim comparison caught one fault of this design while it was written: CYCLES, then held as a frame cycle less 3, read 29 before the first clock edge (`doc/notes/logic-cycles-before-reset.md`). `make rtl-tests` passes with the same counts as before (273974 conversions and at most 18 bit-cycles for each of the three comparator settings), and `make search-exhaustive` gives 2184246 conversions with 0 code errors, 0 cycle errors and 0 known trials taken.

## Logic bench

`tests/logic/tb_logic.sv` runs around the real-number model `neve_sar_model` with `model/ideal.params` (ideal binary weights, no offset and no noise) and seed 1. `tests/logic/run_logic.sh [BUILD_DIR]` (`make logic-bench`) compiles it from the sources on every run into `BUILD_DIR/tb_logic`, or into `$SIGNOFF_DIR/tb_logic` when it is given no argument. It prints the figures below and exits non-zero when the model or its parameters are missing, the build or simulation fails, a conversion gives no VALID within 80 cycles, or a figure is missing from the log.

Every input sits at the centre of its ideal code, with the pins at 0.9 V +/- vdiff/2 and one LSB of 2.34375 mV. The input is applied right after VALID, while the switches track.

| Figure | What it counts | Limit |
|---|---|---|
| logic.rlsb_cycles_17_to_18 | bit-cycles from 17 to 18, the S0 decision included | at most 4 |
| logic.msb_first_cycles_17_to_18 | the same in MSB-first mode | exactly 10 |
| logic.rlsb_cycles_511_to_514 | bit-cycles from 511 to 514 | at most 11 |
| logic.code_errors | codes that differ from the ideal quantizer, in both modes | 0 |
| logic.frame_overruns | searches that reach the frame's last cycle (28 decisions counted at the comparator, or CYCLES = 28) | 0 |
| logic.valid_errors | frames without exactly one VALID, over ten frames of a DC input (code 300), frames taken from one hold edge to the next | 0 |
| logic.residue_errors | decisions whose input minus DAC threshold exceeds 512 LSB, plus the input's own overrange | 0 |

The code sweep is run in each mode. It converts every eighth code (0, 8 to 1016) as the previous code, followed by each target that differs from it by 1, 2, 3, 4, 5, 8, 9, 16, 17, 32, 33, 64, 65, 128, 255, 256 or 511 codes either way, and by the codes 0, 1, 255, 256, 511, 512, 513, 767, 768, 1022 and 1023. Saturation is then tested from 0, 1, 1022 and 1023 to inputs at the centres of codes -1, -20, 1024 and 1043, that is +/-(FS + 1 LSB) and +/-(FS + 20 LSB). Every conversion of the sweep is checked, the returns to the previous code included. The bench also checks that CYCLES equals the number of comparator firings that it saw.

On this RTL (`make logic-bench`, 72 s on one core) the bench printed:

| Figure | Value |
|---|---|
| logic.rlsb_cycles_17_to_18 | 4 |
| logic.msb_first_cycles_17_to_18 | 10 |
| logic.rlsb_cycles_511_to_514 | 5 |
| logic.code_errors | 0 |
| logic.frame_overruns | 0 |
| logic.valid_errors | 0 |
| logic.residue_errors | 0 |

That run made 21386 conversions and 232128 decisions, with at most 18 bit-cycles in a conversion.

## Reset test

`tests/logic/tb_reset.sv` runs in Icarus around sar_logic alone, with an ideal comparator whose output is unknown until its first firing. `tests/logic/run_reset.sh [BUILD_DIR]` (`make reset-test`) compiles and runs it. Every register and the gate latches start unknown. RST_N goes low while the clock is stopped and is released between edges. All 39 output bits are checked every 5 ns from 1 ns after the first reset to the end. The sequence is two conversions, then PD raised in the middle of a search and held for 30 cycles, then PD raised at the first decision of a search followed by a reset asserted and released under PD, and finally a reset in the middle of a search. While PD is high, each falling edge checks that the DAC is parked at S0 and that sample, comp_en, vcm_fast and VALID are low. After PD falls, the bench checks that no sample comes within 20 cycles, that vcm_fast is high for 4 cycles and that the next two codes are right.

| Figure | What it counts | Printed |
|---|---|---|
| reset.unknown_outputs | output bits (dac, sample, comp_en, vcm_fast, code, valid, cycles) found X or Z at any check | 0 |
| reset.power_down_errors | checks under PD that are not parked at S0, wake errors, and wrong codes | 0 |

These figures come from `tests/logic/run_reset.sh build/logic`, which took 1 s (36080 checks, 7 conversions). On the earlier RTL, with the reset of `code` removed in a scratch copy, the test printed ten unknown bits, and with comp_en left set in PD it printed 35 power-down errors; these variants were not repeated on this RTL.

## Planted fault

`tests/faults/encode_rule_y_own_pair.patch` makes Rule Y of the Encode slice test the slice's own bit pair (`same[n]`) instead of the pair below it (`previous_same`). The recoded start state then no longer equals the previous code. When it is applied with `patch -p1` to a copy of the tree, `tests/logic/run_logic.sh` printed logic.code_errors = 78 and logic.rlsb_cycles_17_to_18 = 8 in sign-off's fault run of the CI run of e40b465 (32 and 8 on the RTL with bounds). The clean tree printed the figures above. `tests/test_logic.py` repeats this on copies with a coarse sweep (`LOGIC_STRIDE=128`), and it also checks that the runner fails without a model and when no figure is printed (`tests/cases/logic/early_finish`). The fault test needs `model/neve_sar_model.sv`, so it fails in a tree without the model.
