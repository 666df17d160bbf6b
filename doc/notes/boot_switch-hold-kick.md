# boot_switch: gate kicked below ground by input edges in hold

With the switch widened to 15 um, a 1.2 V input edge of 1 ns while the switch holds
coupled through the switch's overlap capacitance and pulled the gate node 17 mV below
ground for the length of the edge. The gate node is held only through xrelease and
xcharge_bottom in series, both minimum devices. The pairs from AVDD-level nodes (AVDD,
pgate, the boost capacitor's top plate) to the gate then reached 1.997 V for 1.0 ns at
ff_hot. Both devices are now W = 1, which halves the kick to 9 mV, and the pedestal and
its spread did not move (0.066 mV spread at ff_hot).
