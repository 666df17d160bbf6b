# boot_switch: wiring capacitors counted as device pairs

The first run of the boot bench on the extracted switch gave overstress_ns = 1997 ns at tt,
the whole track phase: gate to vss and boost_top to vss at 3.07 V. The stress post took its
terminal pairs from every element of the cell, and the extracted netlist carries the wiring
as plain C elements (Cw0 to Cw95), one for each pair of nets that the extraction couples.
A boosted node and ground are such a pair, but their dielectric is the inter-metal oxide,
not a device's. benches/switch_stress.py now takes pairs from kit devices only (MOSFETs,
the MIM and the poly resistor) and skips plain R and C elements. On the same run the figure
is 0.037 ns, from xinvert_p (avdd to sample_bar, 2.025 V) at the hold edge. The schematic
has no plain elements, so the macro's run of the bench is unchanged.
