# Logic: DVDD power above the 1.0 uW budget

The conversion logic has a budget of 1.0 uW on DVDD at 1.8 V, 2 MHz and 62.5 kS/s, 16 pJ a
conversion. The RTL with bounds drew 5.62 uW on the RLSB-first steps and 2.23 uW in power-down
with CLK running (flow run at c7f2335). The logic now holds its search state in the DAC
register, has one root clock gate and a ripple frame counter, and draws 2.92 uW on the steps
and 57.6 nW (32.0 nA) in power-down with CLK running (flow run at 3035aa2, `doc/blocks/flow.md`).
The 1.0 uW budget is not met.

## Where the power goes

Flow run at 3035aa2, RLSB-first steps, `report_power` per instance at typical with the
gate-level activity; each flip-flop assigned to its bank by name, each gate by itself. The
budget column is the table of `doc/blocks/logic.md` (`make logic-budget`) in uW.

| Part | Cells | Flow (uW) | Budget (uW) |
|---|---|---|---|
| Root gate and its net | 1 | 0.215 | 0.282 |
| Frame counter flip-flops (decode in the logic row) | 5 | 0.326 | 0.299 |
| `sample` register | 1 | 0.085 | 0.100 |
| Control gate | 1 | 0.083 | 0.099 |
| Control, wake and result banks with their gates | 28 | 0.139 | 0.158 |
| Search gate and its net | 1 | 0.173 | 0.145 |
| Search control bank | 17 | 0.267 | 0.293 |
| DAC banks with their gates | 21 | 0.165 | 0.172 |
| Logic: search, enables, frame decode, encoder | 1104 | 1.338 | 0.288 |
| Hold delay cells and port buffers | 79 | 0.133 | 0 |
| Total | | 2.924 | 1.835 |

The clock and register parts agree with the budget to about 20 %. The logic does not: about
1100 node transitions a frame in the gate-level run against the budget's 411 (100 a trial and
the counter's decode). The whole search cone, the encoder of the previous code and the DAC
enables switch about once a frame each, when the DAC loads the recoded start and when it
returns to S0.

## Attempts

Each attempt was run through `flow/run_flow.sh` on a working copy, and the figures are its
RLSB-first `report_power` at typical. The sequential, combinational and clock groups are
OpenSTA's.

| Attempt | Change | Steps (uW) | Seq, comb, clock (uW) | Against the budget |
|---|---|---|---|---|
| 1 | Search in the DAC register without bounds, root clock gate, ripple counter, DAC in two gated groups, previous code as a flag on CODE; CTS as before | 3.62 | 0.77, 1.71, 1.14 | clkbuf_4 trees behind every gate, 0.85 uW the budget has not |
| 2 | CTS on the clk port's net only; CYCLES from a decision count (hold cells off the counter) | 2.96 | 0.91, 1.48, 0.57 | clock group now near the budget; logic 1.2 uW over |
| 3 | Small buffers only, no timing-driven placement buffering, frame-end limit from the decision count | 2.85 | 0.87, 1.45, 0.53 | buffers down to 0.16 uW; logic still 1.1 uW over |
| committed | attempt 3 with the search gate as a `dlclkp_2` | 2.92 | 0.90, 1.47, 0.55 | as attempt 3, within the run-to-run spread of placement |

Attempt 2 without the decision count (CTS change alone) gave 3.04 uW, with 0.27 uW of hold
delay cells on the counter's bit 0 and bit 1 (`logic-counter-hold-buffers.md`). Attempt 3's
steps one at a time: small buffers 2.88 uW, then the frame-end limit 2.90 uW, then no
timing-driven buffering 2.85 uW. Tried and not kept:

- 50 % utilisation and density 0.65, on attempt 2: 3.49 uW, and the router took 12 minutes.
- No port buffers (`DONT_BUFFER_PORTS`), on attempt 3: 2.85 uW with 21 slew and capacitance
  violations. On the committed tree, with the search gate a dlclkp_2, it gave 2.91 uW and no
  violation (a working copy of 921d052, for `doc/notes/logic-pd-leakage.md`).
- Logic cells of drive 1 only, on the committed tree: 2.87 uW (the same working copy).

The attempts before this RTL (latch gates on three banks, small-buffer CTS, a frame edge gate
with wake and result behind it) took the RTL with bounds from 13.3 to 5.62 uW; they are in the
history of this note.

## Why the budget is out of reach

At 1.0 uW a conversion may take 16 pJ. What runs on every CLK edge takes 14.3 pJ of it in the
budget table: the root gate's clock pin and its net (4.5 pJ; the net reaches the counter's
bit 0, `sample` and two gates), the frame counter with its decode (5.6 pJ), `sample` (1.6 pJ)
and the clock pins of the control and search gates (2.5 pJ). None of these can stop while a
frame runs: the counter defines the frame, `sample` must see every falling edge to follow PD
as the earlier RTL did, and a gate's latch must see every edge to open on the one it is needed.
A dfrbp_1 takes 46 fJ a cycle on its clock pin alone, a dlclkp_1 39 fJ. The search then takes
at least 8.5 pJ for its clock and registers on 4.1 decisions, before any logic. The budget
would need the per-edge parts of a few flip-flops, for instance a frame counter and `sample`
made of latches on one clock phase, or a lower DVDD: the energy goes with the square of the
supply, and the 29 pJ of the budget table would need about 1.3 V. sky130_fd_sc_hd is
characterised down to 1.28 V at ss only, and DVDD is tied to AVDD.
