# Flow: OpenSTA did not return with a register's clock pin as a generated clock's source

The ripple bits of the frame counter are generated clocks. Defined with
`-source [get_pins count_flop.kit_flop/CLK]`, a pin behind the root clock gate, OpenSTA (in
OpenROAD 26Q2) ran at full CPU in the floorplan's check_setup and in report_clock_properties
for several minutes without returning; the flow run was stopped by hand. With the clk port as
the source and `-divide_by` 2, 4, 8 and 16, the same commands return at once.

Fix: flow/constraint.sdc names the clk port as the source of every ripple clock.
