# Whole-circuit benches: analysis time

## Cause
Each ngspice run evaluated its devices on two OpenMP threads, ngspice's default
`num_threads`. Sign-off runs eight benches at once on eight cores, so sixteen threads shared
eight cores and the waiting threads spun against each other. Eight copies of a 44 us cut of
the sequence deck at tt (build/cut on this machine) took 171 to 186 s each with two threads
and 41 to 47 s each with one. Alone, the same cut took 35.9 s with two threads and 38.2 s
with one, with the same 10,024 time points.

The whole-circuit decks also saved every node, about 2,000 vectors of 90,000 points a run,
and the dc bench spent one of its 17 frames on a warm-up at mid-scale.

## Tolerances tried
A looser tolerance is allowed only where every code and bit-cycle count stays the same and
each frame's charge moves by less than 1 %, against the run at reltol 1e-4 with the default
trapezoidal integration. None passed, because several inputs of the conversion benches sit
within the simulator's own error of a decision threshold.

Attempts 1 and 2 ran on the tree of 9e99b44 (two threads a run), attempts 3 to 5 on the tree
of 87e7cc7 with one thread a run, each as `signoff sim` of dc, sequence, step, wake and pd at
tt with the setting changed and other runs on the machine. Attempts 4 and 5 were stopped once
wake had finished.

| Attempt | Setting | Analysis time at tt | Result |
|---|---|---|---|
| 1 | reltol 1e-3 | dc 277 s, sequence 273 s, step 280 s | wake frame 0 code 767 against 961; 19 code differences in dc, 16 in sequence, 21 in step |
| 2 | reltol 1e-3, gear | dc 379 s, sequence 333 s, step 391 s | wake frame 0 energy 58.0 pJ against 49.1 pJ; 11 differences in dc, 4 in step |
| 3 | trtol 7 (`set xtrtol=7`) | dc 337 s, sequence 319 s, step 343 s | 14 code or bit-cycle differences in dc, 5 in sequence, step charge up to 3.1 %, pd current +6 % |
| 4 | largest step 100 ns | wake 149 s against 122 s | 5 % fewer iterations, more time; stopped |
| 5 | trtol 2 (`set xtrtol=2`) | 11 % fewer iterations in wake | wake frame 1 code 960 against 961; stopped |

In attempt 1 the comparator's latch outputs rang between 1.795 and 1.805 V on 20 ns steps
while held, and at a clock edge the SR latch flipped in one 0.17 ns step. Note that ngspice
lowers trtol from 7 to 1 for the whole circuit when it holds XSPICE 'A' devices, so these
decks already run with a truncation error seven times tighter than ngspice's default; attempts 3
and 5 loosened it again. KLU in place of the default sparse solver gave no gain either (wake
137 s against 122 s).

## Fix
- `num_threads=1` in the [spice] options of signoff/neve_sar.toml: one thread a run.
- The harness saves only the nodes that the frame table and the posts read.
- The dc bench drops its warm-up frame. The reset leaves the previous code at 512, the code
  that the warm-up frame converted, so every input is still converted twice, in the same
  order, and each search starts from the same previous code. The array now starts the first
  frame from its reset state rather than from a converted 512: that frame's charge is 29 %
  lower at every corner, and at tt its code came out 64 (the ideal code) against 63 with the
  warm-up frame, so the repeat at 64 took 3 bit-cycles against 5. The dc row reads codes only
  and stays at 1 LSB at every corner.

The tolerance stays at reltol 1e-4 with trapezoidal integration.

## Check
Runs of `signoff sim signoff/neve_sar.toml` on this machine with the fix (seven runs at once:
the five benches at tt, dc at ss_cold and ff_hot), against the same benches at commit 9e99b44
(two threads a run, every node saved, dc with its warm-up frame). The times of the base runs
were taken with other runs on the machine and are not comparable with each other; the CI
run in the README gives the times under sign-off's own load.

| Bench | Corner | Analysis time | Codes and bit-cycles against 9e99b44 | Charge against 9e99b44 |
|---|---|---|---|---|
| dc | tt | 557 s | frame 0 64 against 63, frame 1 3 bit-cycles against 5, the rest the same | within 0.8 % after frame 0 |
| dc | ss_cold | 503 s | the same (16 frames) | within 0.14 % after frame 0 |
| dc | ff_hot | 581 s | the same (16 frames) | within 0.04 % after frame 0 |
| sequence | tt | 522 s | the same (15 frames) | the same |
| step | tt | 546 s | the same (18 frames) | the same; charge ratio 0.0217, power 0.5025 uW |
| wake | tt | 122 s | the same (3 frames) | the same |
| pd | tt and tt at 70 C | 63 s and 83 s | | current 15.378 and 17.398 nA, the same |

With one thread a run and only the read nodes saved, sequence, step, wake and pd printed
every figure to the digit as at 9e99b44.

In `.ci/run` on a clean clone of a13a56a, with eight runs at once, the longest whole-circuit
run was step at tt with 565 s, and dc took 533, 487 and 552 s at tt, ss_cold and ff_hot. The run on
e4639ae gave 492 s for step and 491, 454 and 486 s for dc. The run on 0ed2507, with the logic of
the root clock gate and the same pins, gave 407 s for step and 416, 392 and 401 s for dc, the run on 6fc41ae 397 s and 396, 391 and
387 s; one on
e40b465 that shared the machine with other ngspice runs gave 595 s and up to 600 s.

## With the comparator and switches drawn

The CI run of 0ce28a2, with the array, the comparator and the switches extracted, gave dc
590, 611 and 667 s at tt, ss_cold and ff_hot, sequence 559, 543 and 587 s and step 590 s;
the CI run of 01a9e30, with the same blocks, 727, 663 and 726 s for dc and 780 s for step.
That is over the 10 minutes a bench is meant to keep to. The CI runs of d3d3a00 and 58b470c,
with the same circuits, gave dc 529, 522 and 559 s and 510, 467 and 503 s, sequence 474, 464
and 508 s and 458, 453 and 454 s, and step 531 and 509 s, all within it. The machine was
slower in this session than in the runs above, and it varied by up to 30 % from one CI run
to the next:
- The dc deck at ff_hot took 870 s with the netlists of 6fc41ae (schematic comparator and
  switches, a worktree of 6fa738a) and 740 s with the extracted comparator, two `signoff sim`
  runs started together with two to five other ngspice runs on the machine. The same deck
  took 387 s in the CI run of 6fc41ae.
- A 59 us cut of that deck (wake-up and three frames, ngspice -b on copies of the run folder)
  took 104 s of analysis with the extracted comparator and 108 s with the schematic one side
  by side, and 107 s with the schematic one alone on the machine: the extracted netlist
  costs no time, and neither does the machine's load.

The CI run of 9deada8 ran the same decks as that of 58b470c (only documents changed) and took
1.9 times the analysis time, 10711 s against 5595 s over the 132 runs of
signoff/neve_sar.toml: dc 900, 995 and 1014 s, sequence 894, 867 and 882 s, step 1012 s and
wake 304, 234 and 183 s. Every run finished inside sign-off's 30-minute time-out, but dc and
step with a margin of 1.8, not 3; ci:bench_time stands in signoff/pending for it.
The CI run of 6ff529a, on the same decks again, took 7203 s of analysis: dc 624, 638 and
652 s, sequence 618, 604 and 608 s and step 662 s. That of e819205, on the same decks, took 6082 s:
dc 511, 541 and 529 s, sequence 470, 483 and 497 s and step 537 s, within the 10 minutes.
With two misses in the last three runs, ci:bench_time stays in signoff/pending.

No setting was changed for it. The tolerances tried above moved codes, and the benches'
content is the specification's. Splitting dc, sequence and step into decks of fewer frames
would shorten each run; it was not tried.
