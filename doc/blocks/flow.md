# Logic flow

## Design

The conversion logic (`sar_logic` with its clock gates, encoder and decoder) is synthesised
and placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow (ORFS, platform sky130hd)
from one script, `flow/run_flow.sh`. The script takes the RTL list from the Makefile's `RTL`
variable (`make rtl-list`), so a new RTL file is picked up without an edit here. It runs the
flow in a work folder (its argument, else `$SIGNOFF_DIR`, else `build/flow`), simulates the
routed netlist in Icarus for switching activity, and then reads slack, size and power from the
routed database in one OpenROAD session (`flow/figures.tcl`). Nothing from the kit or from
ORFS is copied into the repository.

The steps are:

1. ORFS `finish` with `flow/config.mk` and `flow/constraint.sdc`, from an empty work folder.
   `flow/clock_gate.sv` and `flow/frame_flop.sv` stand in for `rtl/clock_gate.sv` and
   `rtl/frame_flop.sv` (see below). A hook after detailed
   routing (`flow/route_violations.tcl`) writes the violation count that the router has left
   after its last pass.
2. The routed netlist (`6_final.v`) must hold one `sky130_fd_sc_hd__dlclkp` for each
   `clock_gate` instance of the RTL and no other latch.
3. The routed netlist is compiled with the kit's Verilog cell models
   (`-DFUNCTIONAL -DUNIT_DELAY=#1`) under `flow/tb_activity.sv` and run four times: both
   modes (the sequence below), RLSB-first alone, MSB-first alone, and power-down (one
   conversion, then PD high for nine frames with CLK running and START high). Each run
   writes a VCD.
4. `flow/figures.tcl` reads the routed database, the committed SDC and the extracted SPEF at
   three corners, checks that no path is untimed (`check_setup`), takes the worst setup and
   hold slack over slow and fast, prints the enable slack of each clock gate, and runs
   `read_vcd` and `report_power` at typical for each VCD.
5. `flow/check_figures.py` requires each figure once as a finite number in that log, and the
   violation count to agree with the router's own report (`5_route_drc.rpt`, one
   `violation type:` record each). It then prints the figures as `NAME = number`, the form
   that a sign-off command bench reads, so the bench `flow` gives `flow.route_violations` and
   the rest. `flow/figures.tcl` stops on any slew or capacitance violation.
6. `flow/spice_power.py WORK pd_hot` runs the routed netlist on transistors in power-down at
   ff, 1.98 V and 70 C and prints `pd_current_hot_na` and `pd_leakage_hot_na` (below).

The script exits non-zero when a tool is missing, the flow fails, the clock gates did not map,
a bench code is wrong, a report is missing, a figure can't be read or the transistor-level run
fails.

The activity bench drives `sar_logic` with an ideal comparator that fires on each falling
edge while comp_en is high and answers 50 ns later, about the comparator's decision time at
tt. Its sequence is the one of the transistor step bench: a warm-up conversion at code 508,
then 511 514 511 508 511 514 511 508 in RLSB-first mode, then the same nine conversions in
MSB-first mode, at 2 MHz with 32-cycle frames. The input sits at the centre of each code and
every code is checked. The bench stops with an error on a wrong code, an unknown output or a
missing conversion. The VCD covers exactly the conversion frames, from the first rising
edge of `sample` on. The power figure can be taken from another bench's VCD by setting
`ACTIVITY_VCD` and `ACTIVITY_SCOPE`. An RTL-level VCD is then mapped onto the routed netlist
by net and register names, which leaves the nets that synthesis renamed at the default
activity.

## Clock gates and the ripple counter

`rtl/clock_gate.sv` is a latch, open while CLK is low, and an AND with CLK. The kit's
integrated clock gate `sky130_fd_sc_hd__dlclkp` is the same circuit in one cell, and its
Liberty view carries the enable's setup and hold arcs against the rising edge. For synthesis
`flow/clock_gate.sv`, a module of the same name and ports around `dlclkp_1`, or `dlclkp_2`
where the RTL sets `Drive` to 2 (the search gate), takes the place of the RTL gate in the file
list. Left to itself the stock flow would map the latch to `dlxtn_1` and the AND to a plain
gate, and the gating check would depend on the timer inferring it.

OpenSTA propagates `clk` through each gate's CLK to GCLK arc, so the registers of the gated
banks are timed on `clk`, with the gates in front of them in their latency, and each GATE pin
is a clock gating check end point. The frame counter's flip-flops are `flow/frame_flop.sv`,
the kit's `dfrbp_1` under a fixed name, in place of `rtl/frame_flop.sv`. Each ripple bit is
clocked by the Q_N of the bit below, and the SDC makes each such Q_N a generated clock of the
clk port divided by 2, 4, 8 and 16. The Q outputs carry the counter's value to the logic as
data.

CTS is given the clk port's net alone, whose one sink is the root gate, so no net behind a
gate gets a tree. Every one of them has at most 19 sinks.

## Flow settings

| Setting | Value | Note |
|---|---|---|
| Frontend | `SYNTH_HDL_FRONTEND = slang`, `ABC_AREA = 1` | read_slang built into Yosys |
| Corners | `CORNERS = slow fast` | repair and the slack figures |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60 | below the 1.62 V, 0 C end of the range |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | the fastest ff view; the kit has none at 1.98 V |
| Typical (power only) | sky130_fd_sc_hd__tt_025C_1v80 | |
| Derate | `set_timing_derate -early 0.95 -late 1.05` in the SDC | ORFS has no setting for sky130hd, and write_sdc keeps the derate for every stage |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN | 30 %, 1, 2 um | 50 % and density 0.65 drew more (3.49 uW on the steps) and routed in 12 min |
| PLACE_DENSITY | 0.45 | |
| GPL_TIMING_DRIVEN | 0 | see below |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1, 1 | see below |
| CTS_ARGS | `-clk_nets clk -dont_use_dummy_load -no_insertion_delay`, buffers clkbuf_1, _2, _4 | see below |
| DONT_USE_CELLS | the platform's, and buf_4 to buf_16, clkbuf_8, clkbuf_16, inv_4 to inv_16 | see below |
| NUM_CORES | 2 | |

A first setting (40 % utilisation, density 0.55, no cell padding, the default ABC script)
left the detailed router about 1400 violations after its first pass, mostly met1 shorts at
the cell pins, and the run took eight minutes. With the settings above the first pass on the
gated RTL leaves 496, the fourth reaches zero, and antenna repair costs two more passes.

With ORFS's default CTS settings the tree of the earlier RTL was built of clkbuf_16, with
dummy loads, and drew 8.3 of 13.3 uW at typical (both modes); small buffers without dummy
loads or delay buffers brought its clock group to 1.9 uW. On this RTL those settings still
built a clkbuf_4 tree behind each gate, 0.85 of 3.62 uW on the RLSB-first steps, although no
gated net has more than 19 sinks. With CTS limited to the clk port's net the clock group went
from 1.14 to 0.55 uW. The skew this leaves between gate levels is fixed by hold repair, which
2 MHz allows, and the gate of the largest net is a `dlclkp_2` for its slew
(`doc/notes/logic-search-clock-slew.md`).

Timing-driven global placement buffered nets that switch on every trial, and the resizer's
buffers of drive 4 and more sat on the same nets: 0.24 uW of placement buffers in a run with
small buffers only. Without either, the RLSB-first steps went from 2.96 to 2.85 uW in the
working-copy runs of `doc/notes/logic-power.md`.

The kit's OpenRCX rules hold one process corner, so the same nominal SPEF is read at every
corner. Resistance and capacitance corners of the wiring are therefore not covered, which
matters little at the slack below.

## Constraints

The clock is 2 MHz (500 ns) with 1 ns edges. Setup uncertainty is 0.5 ns. Hold uncertainty
is 0.05 ns, because the tree's skew is timed and jitter does not move an edge against itself.
Budgets are given as the time the outside world keeps, so the logic gets the rest.

| Ports | Reference | Max delay | Min delay | Drive or load |
|---|---|---|---|---|
| rst_n, start, pd, msb_first | rising edge | 200 ns input | 0 input | sky130_fd_sc_hd__buf_2 |
| decision | falling edge | 150 ns input | 0 input | sky130_fd_sc_hd__nor2_1 |
| dac[19:0], comp_en, vcm_fast | falling edge | 150 ns output | -150 ns output | 15 fF |
| sample | rising edge | 150 ns output | 0 output | 15 fF |
| code[9:0], valid, cycles[4:0] | rising edge | 250 ns output | 0 output | 20 fF |

The comparator fires on the falling edge and its decision is settled 150 ns later at ss_cold,
so the logic has the 100 ns up to the next rising edge to register it. Its output NOR holds
the result until the next firing edge. nor2_1 is the nearest kit cell to that NOR, whose
devices are a little narrower. The CDAC lines must be settled 150 ns before the falling edge
that fires the comparator, which leaves the logic 100 ns after the rising edge. They must
also stay put while the comparator decides, which is the -150 ns minimum. The analog part
loads each line with one or two kit gates (inv_1 and buf_1 on dac[15:0], one gate on the
other lines, about 2.2 fF each at ss) and about 10 fF of route. `sample` comes from a
falling-edge register and must open the switches before the bottom plates move on the next
rising edge, so 150 ns of that half cycle are kept for the switches. PD also reaches the
falling-edge register of `sample`. The host pins therefore get 200 ns, and 50 ns are left
before that edge. RST_N and PD are timed as if a host register on CLK drives them. A host
that drives them from another clock needs a synchroniser in front of the macro.

## Results

All figures are from `flow/run_flow.sh build/flow_final` (`NUM_CORES=2`) on the tree of commit
3035aa2. The ORFS flow took 159 s; activity and figures took 3 s more. The figures before are
from the run at commit c7f2335, on the RTL with bounds and four clock gates.

| Figure | Value | Before (c7f2335) | Note |
|---|---|---|---|
| flow.route_violations | 0 | 0 | after the last detailed-route pass, equal to the router's report |
| flow.setup_slack_ns | 42.361 | 47.026 | slow, rst_n to the `sample` register (recovery) |
| flow.hold_slack_ns | 0.141 | 0.097 | slow |
| flow.power_uw | 3.401 | 6.440 | typical, both modes |
| flow.power_rlsb_first_uw | 2.923 | 5.615 | typical, RLSB-first alone |
| flow.power_msb_first_uw | 3.894 | 7.249 | typical, MSB-first alone |
| flow.power_pd_uw | 0.0576 | 2.231 | typical, PD high with CLK running and START high, after one conversion |
| flow.pd_current_na | 32.03 | 1239.5 | the same at 1.8 V |
| flow.cells | 1258 | 1665 | logic cells, without taps and fill |
| flow.area_um2 | 24248.3 | 33364.5 | core, 156.40 um x 155.04 um |

The logic cells cover 8277 um2, 34.1 % of the core. There are 68 flip-flops (51 dfrtp_1,
11 dfstp_1, the five dfrbp_1 of the frame counter and the falling-edge dfrtn_1 of `sample`)
and 7 clock gates (six dlclkp_1 and the search gate's dlclkp_2), 35 hold delay cells, 43 port
buffers and no slew or capacitance violation. Enable slack of the clock gates, as the script
prints it:

| Gate | Setup slow (ns) | Hold fast (ns) |
|---|---|---|
| root_gate | 290.604 | 0.660 |
| control_gate | 76.513 | 0.509 |
| search_gate | 292.320 | 0.859 |
| wake_gate | 290.157 | 0.562 |
| result_gate | 77.432 | 0.831 |
| high_gate | 76.984 | 0.746 |
| low_gate | 77.073 | 0.692 |

The worst enable setup paths run from `decision` through the search logic to the enables that
depend on the search's end, which must settle before the rising edge closes the gate's latch.
The slack-by-group table of the earlier RTL was not repeated on this one.

Power at typical (tt, 1.8 V, 25 C) from `report_power`:

| Group | Both modes (uW) | RLSB-first (uW) | MSB-first (uW) | Power-down (uW) |
|---|---|---|---|---|
| Sequential | 1.17 | 0.90 | 1.44 | 0.0008 |
| Combinational | 1.57 | 1.47 | 1.69 | 0.0032 |
| Clock | 0.66 | 0.55 | 0.77 | 0.0536 |
| Total | 3.40 | 2.92 | 3.89 | 0.0576 |

MSB-first draws more because each of its conversions takes ten trials, so the search banks are
clocked for more cycles than in RLSB-first mode on these small steps.

The logic's budget on DVDD is 1.0 uW. It is not met: the logic draws 2.92 uW in RLSB-first mode,
against 5.62 uW for the RTL with bounds and 18.2 uW for the ungated RTL (commit ae37b43). The
energy budget of `doc/blocks/logic.md` puts 14 pJ of the 16 pJ a conversion into what runs on
every edge; where the rest goes, the attempts and why the budget is out of reach are in
`doc/notes/logic-power.md`.

In power-down with CLK running the root gate alone switches: 53.6 nW of its clock pin and
4.1 nW of leakage at typical, 32.0 nA at 1.8 V against the row's 50 nA. With CLK stopped only
the leakage is left, 4.1 nW at typical in the Liberty.

## The routed logic on transistors

`flow/routed_spice.py` writes the routed netlist (6_final.v, with the DEF's taps and fill) as a
SPICE subcircuit on the kit's cell netlists (`sky130_fd_sc_hd.spice`, included, not copied),
with each net's total capacitance from the SPEF as a capacitor to ground; VPWR and VPB are
DVDD, VGND and VNB ground. `flow/spice_power.py` builds the decks and runs ngspice on one thread
with KLU, Gear integration and reltol 1e-4: CLK from a host source outside DVDD with 1 ns
edges, the outputs loaded as the SDC says, and DVDD's current averaged over whole cycles. At
ngspice's default reltol of 1e-3 the transient stepped 0.3 ns across clock edges, the
falling-edge register of `sample` took its data on the rising edge, and the power-down current
with CLK running came out 5 % low (270.45 against 285.66 nA at ff_hot).

- `pd_hot` (in the flow bench): PD high from the start, START high, CLK at 2 MHz; eight cycles
  once the logic has parked, then eight with CLK stopped; ff models at 1.98 V and 70 C. It
  prints `pd_current_hot_na`, the figure of the row logic_pd_current_hot, and
  `pd_leakage_hot_na`.
- `pd_tt`: the same at tt, 1.8 V and 25 C.
- `step` (`make logic-spice`, outside CI): the RLSB-first step sequence at tt with `decision` as
  a PWL made from the real-number model's own run of the sequence (`flow/tb_decisions.sv`:
  model/neve_sar_model.sv with the RTL, ideal parameters, each decision 50 ns after its
  comparator firing as in the activity bench). It checks the code at every VALID and prints
  DVDD's average power over the frames. `--frames N` stops after the first N of the nine.
  Before the transistor run, the routed netlist replays the same decisions in Icarus on the
  kit's Verilog cells (`flow/tb_replay.sv`) and must give the model's codes, so a flow run
  older than the RTL stops it in seconds.

On the routed netlist of the run above (flow run at 3035aa2, build/flow_final):

| Figure | Transistors | OpenSTA | Run |
|---|---|---|---|
| Power-down, CLK running, tt | 23.26 nA | 32.03 nA | `spice_power.py build/flow_final pd_tt`, 305 s |
| Power-down, CLK stopped, tt | 8.22 nA | 2.27 nA (Liberty leakage) | the same |
| Power-down, CLK running, ff, 1.98 V, 70 C | 285.66 nA | | `spice_power.py build/flow_final pd_hot`, 306 s; the flow bench |
| Power-down, CLK stopped, ff, 1.98 V, 70 C | 249.24 nA | | the same |
| RLSB-first steps, tt | 2.513 uW, frames 0 to 4, codes all right | 2.923 uW, frames 0 to 8 | `spice_power.py build/flow_final step --frames 5` at the default reltol and trapezoidal integration, 3333 s |

On the steps OpenSTA's figure is 16 % above the transistors', within 20 %. The windows differ
(the first five frames on transistors, including the first conversion from the reset's 512,
against all nine in OpenSTA), because the nine frames would take about an hour and a half on
transistors. The step run was made before the tolerance above was tightened and was not
repeated: at Gear and reltol 1e-4 it advanced about 1 us of the 91 us a minute, with four other
runs on the machine, an hour and a half for the five frames. At the default tolerance the power-down figure came out 5 %
low, so the steps' 2.513 uW may be a few percent low as well.

The two power-down figures at tt differ by more than 20 %, in both parts. With CLK running the
only switching cell is the root gate, whose enable is low: on transistors it takes 15.0 nA
above the leakage, 13.5 fJ a cycle, while OpenSTA takes the Liberty's one internal-power table
of the dlclkp_1 CLK pin, which has no state condition, 26.8 fJ a cycle at this slew. The kit's
tt Liberty thus books the gate's clock pin at about twice what the cell draws with its output
still. The leakage differs the other way: the Liberty's tt leakage of the 1258 cells is 2.3 nA
against 8.2 nA on the kit's transistor models at the same corner. The rows take OpenSTA's
figure at tt and the transistors' at ff_hot.

## What was not run

- No equivalence check between the RTL gate (latch and AND) and `dlclkp`. The gate-level runs
  check every code of the sequence on the routed netlist with the kit cell.
- The activity comes from unit-delay simulation, so glitches that real delays would make are
  not in the combinational figure.
- The flow builds a GDS but runs no KLayout DRC or LVS. The flow's `make lvs` does not work
  as installed.
- OpenSTA's power is at typical only; the slow and fast Liberty views are used for timing
  only. The transistor-level runs above cover power-down at tt and ff_hot and the steps at tt.

## Tests

`tests/test_flow.py` runs `flow/check_figures.py` on cases in `tests/cases/flow/`: the figure
lines of the run above (`figures.log`) and the first twelve records of a router report on
`sar_logic` (`route_drc_12.rpt`). It checks the known figures and the count of 12, and that a
count that differs from the report, a garbled report, a garbled figure log, a figure missing,
printed twice, not finite or not a count, and a missing file each make the script fail.

`tests/test_flow_figures.py` runs `flow/figures.tcl` on a three-cell design. It checks a known
setup slack near 99.5 ns and a known hold slack near -199.5 ns, the cell count, the core area,
the power against the `report_power` total, and the same worst slack with the slow and fast
views swapped. A garbled violation count and a missing input must make the script fail.
