# boot_switch: gate kicked below ground by input edges in hold

With the switch widened to 15 um, a 1.2 V input edge of 1 ns while the switch holds
coupled through the switch's overlap capacitance and pulled the gate node 17 mV below
ground for the length of the edge. The gate node is held only through xrelease and
xcharge_bottom in series, both minimum devices. The pairs from AVDD-level nodes (AVDD,
pgate, the boost capacitor's top plate) to the gate then reached 1.997 V for 1.0 ns at
ff_hot. W = 1 halved the kick to 9 mV, just under the stress bench's 10 mV resolution,
so both devices are now W = 4: the kick is 2 mV for the 1 ns of the edge, and
overstress_strict_ns (1 mV resolution) is 1.0 ns at ff_hot. W = 8 gave no further gain,
because a floating node of the hold-edge delay then sat 1.8 mV over the rail for 2 us.
