# Logic: power-down current at ff, 1.98 V and 70 C

In power-down the root gate closes once the banks are parked, so with CLK running only its
clock pin switches. At typical the flow gives 57.6 nW, 32.0 nA at 1.8 V (flow run at 3035aa2),
against the row's 50 nA. At the fast and hot end the leakage takes over: the routed netlist on
the kit's cell netlists with the SPEF's capacitances (`flow/spice_power.py build/flow_final
pd_hot`, Gear at reltol 1e-4, 306 s) drew 285.7 nA with CLK running and 249.2 nA with CLK
stopped, against the row's 60 nA. The RTL with bounds (1665 cells, 103 flip-flops) drew 1452.9 nA and 371.1 nA with the first
settings of the script (trapezoidal, reltol 1e-3) on its own routed netlist (flow run of the earlier tree in build/spice_dev).

## Where the leakage is

`flow/cell_leakage.sp` (ngspice operating point, ff, 1.98 V, 70 C) gives, in nA:

| Cell, state | Leakage |
|---|---|
| dfrtp_1, D, Q and CLK low | 0.81 |
| dfxtp_1, the same | 0.91 |
| dfrbp_1, the same | 1.13 |
| dlclkp_1, enable low, CLK high | 0.66 |
| inv_1, input low / high | 0.04 / 0.16 |
| nand2_1, inputs low / high | 0.004 / 0.32 |
| dlygate4sd3_1, input low | 0.19 |

The 68 flip-flops and 7 gates account for about 65 nA, and the 1100 combinational cells,
hold cells and port buffers for the rest, about 0.16 nA each. The review's estimate of about
60 nA at ff_hot for the earlier logic was low by six times.

## Attempts

Each attempt is a flow run with the transistor-level power-down run of the flow bench; 2 and 3
were run on working copies of the tree of 921d052 and are not kept. The attempts were run with
the script's first settings (trapezoidal, reltol 1e-3), which gave 270.4 nA for attempt 1; the
clock's share came out about 15 nA low at those settings, the leakage the same.

| Attempt | Change | CLK running (nA) | CLK stopped (nA) | Steps, OpenSTA (uW) |
|---|---|---|---|---|
| RTL with bounds | 1665 cells, 103 flip-flops, clock tree running in power-down | 1452.9 | 371.1 | 5.62 |
| 1 | root gate closed in power-down; 1258 cells, 68 flip-flops (committed) | 270.4 (285.7 at reltol 1e-4) | 249.2 | 2.92 |
| 2 | 1 with the logic cells of drive 2 and more left out (174 cells of the kit in DONT_USE), 1279 cells | 262.3 | 241.1 | 2.87 |
| 3 | 1 without port buffers (`DONT_BUFFER_PORTS`), 1225 cells, no slew violation now that the search gate is a dlclkp_2 | 265.1 | 243.9 | 2.91 |

Smaller cells and fewer buffers each take 2 to 3 % off, and the row stays four times over. The
flip-flops that hold the DAC code, the result and the search state leak about 61 nA at ff_hot on
their own, more than the row allows, before any gate.

## Fix, not built

A switched supply for the logic in power-down: a header between DVDD and the logic's VPWR,
off while a synchronised PD is high, with the root gate, the PD register and clamps on the
outputs (the DAC lines at S0, `sample`, `comp_en` and `vcm_fast` low) on the unswitched supply,
and a reset of the logic when the header turns on again. CODE and CYCLES would then not hold through
power-down, which the pins do today. The macro's leakage in power-down would be that of the
header, the clamps and the always-on gates.
