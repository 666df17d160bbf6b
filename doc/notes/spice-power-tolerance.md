# Flow: the routed logic on transistors at ngspice's default tolerance

The first transistor-level runs of the routed logic (flow/spice_power.py) used the trapezoidal
rule at ngspice's default reltol of 1e-3. The transient then stepped about 0.3 ns across the
clock edges, and the falling-edge register of `sample` took its data on the rising edge. The
power-down current with CLK running at ff_hot came out 270.45 nA against 285.66 nA at reltol
1e-4 (build/flow_final, the same netlist); the leakage with CLK stopped was the same.

Fix: the decks run Gear at reltol 1e-4, as the sign-off benches use 1e-4. The step-sequence run
of doc/blocks/flow.md (2.513 uW) was made before the fix and is marked so there.
