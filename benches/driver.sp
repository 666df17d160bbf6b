cdac_driver: settling, parked leakage and switching energy of both drivers
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvref vref 0 {vref}
vavdd avdd 0 {vdd}
vlogic logic 0 {vdd}
vcm cm_source 0 0.9
* Track from 0.5 us, after the boost capacitors have charged; hold from 4.5 us
vsample sample_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 4.5u {vdd} 4.501u 0)
rsample sample_source sample_logic 100

* Dac lines: S0 to 3 us, all low at 3.0 us, all high at 3.5 us, S0 at 4.2 us,
* then one bit at a time, 250 ns a step. A high line puts its bottom plate at VREF
* through the kit inverter and the driver.

* up array on top_n
vup_b9a up_b9a_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd})
vup_b9b up_b9b_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd} 5.000u {0*vdd} 5.001u {1*vdd} 5.250u {1*vdd} 5.251u {0*vdd})
vup_b8a up_b8a_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd})
vup_b8b up_b8b_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd} 5.500u {0*vdd} 5.501u {1*vdd} 5.750u {1*vdd} 5.751u {0*vdd})
vup_b7a up_b7a_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd})
vup_b7b up_b7b_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd} 6.000u {0*vdd} 6.001u {1*vdd} 6.250u {1*vdd} 6.251u {0*vdd})
vup_b6a up_b6a_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd})
vup_b6b up_b6b_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd} 6.500u {0*vdd} 6.501u {1*vdd} 6.750u {1*vdd} 6.751u {0*vdd})
vup_b5a up_b5a_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd})
vup_b5b up_b5b_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd} 7.000u {0*vdd} 7.001u {1*vdd} 7.250u {1*vdd} 7.251u {0*vdd})
vup_b4a up_b4a_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd})
vup_b4b up_b4b_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd} 7.500u {0*vdd} 7.501u {1*vdd} 7.750u {1*vdd} 7.751u {0*vdd})
vup_b3a up_b3a_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd})
vup_b3b up_b3b_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd} 8.000u {0*vdd} 8.001u {1*vdd} 8.250u {1*vdd} 8.251u {0*vdd})
vup_b2a up_b2a_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd})
vup_b2b up_b2b_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd} 8.500u {0*vdd} 8.501u {1*vdd} 8.750u {1*vdd} 8.751u {0*vdd})
vup_b1 up_b1_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd} 9.000u {0*vdd} 9.001u {1*vdd} 9.250u {1*vdd} 9.251u {0*vdd})
vup_bx up_bx_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd} 9.750u {1*vdd} 9.751u {0*vdd} 10.000u {0*vdd} 10.001u {1*vdd})
rup_b9a up_b9a_source up_b9a_logic 100
xup_b9a_inverter up_b9a_logic 0 0 logic logic up_in0 sky130_fd_sc_hd__inv_1
rup_b9b up_b9b_source up_b9b_logic 100
xup_b9b_inverter up_b9b_logic 0 0 logic logic up_in1 sky130_fd_sc_hd__inv_1
rup_b8a up_b8a_source up_b8a_logic 100
xup_b8a_inverter up_b8a_logic 0 0 logic logic up_in2 sky130_fd_sc_hd__inv_1
rup_b8b up_b8b_source up_b8b_logic 100
xup_b8b_inverter up_b8b_logic 0 0 logic logic up_in3 sky130_fd_sc_hd__inv_1
rup_b7a up_b7a_source up_b7a_logic 100
xup_b7a_inverter up_b7a_logic 0 0 logic logic up_in4 sky130_fd_sc_hd__inv_1
rup_b7b up_b7b_source up_b7b_logic 100
xup_b7b_inverter up_b7b_logic 0 0 logic logic up_in5 sky130_fd_sc_hd__inv_1
rup_b6a up_b6a_source up_b6a_logic 100
xup_b6a_inverter up_b6a_logic 0 0 logic logic up_in6 sky130_fd_sc_hd__inv_1
rup_b6b up_b6b_source up_b6b_logic 100
xup_b6b_inverter up_b6b_logic 0 0 logic logic up_in7 sky130_fd_sc_hd__inv_1
rup_b5a up_b5a_source up_b5a_logic 100
xup_b5a_inverter up_b5a_logic 0 0 logic logic up_in8 sky130_fd_sc_hd__inv_1
rup_b5b up_b5b_source up_b5b_logic 100
xup_b5b_inverter up_b5b_logic 0 0 logic logic up_in9 sky130_fd_sc_hd__inv_1
rup_b4a up_b4a_source up_b4a_logic 100
xup_b4a_inverter up_b4a_logic 0 0 logic logic up_in10 sky130_fd_sc_hd__inv_1
rup_b4b up_b4b_source up_b4b_logic 100
xup_b4b_inverter up_b4b_logic 0 0 logic logic up_in11 sky130_fd_sc_hd__inv_1
rup_b3a up_b3a_source up_b3a_logic 100
xup_b3a_inverter up_b3a_logic 0 0 logic logic up_in12 sky130_fd_sc_hd__inv_1
rup_b3b up_b3b_source up_b3b_logic 100
xup_b3b_inverter up_b3b_logic 0 0 logic logic up_in13 sky130_fd_sc_hd__inv_1
rup_b2a up_b2a_source up_b2a_logic 100
xup_b2a_inverter up_b2a_logic 0 0 logic logic up_in14 sky130_fd_sc_hd__inv_1
rup_b2b up_b2b_source up_b2b_logic 100
xup_b2b_inverter up_b2b_logic 0 0 logic logic up_in15 sky130_fd_sc_hd__inv_1
rup_b1 up_b1_source up_b1_logic 100
xup_b1_inverter up_b1_logic 0 0 logic logic up_in16 sky130_fd_sc_hd__inv_1
rup_bx up_bx_source up_bx_logic 100
xup_bx_inverter up_bx_logic 0 0 logic logic up_in17 sky130_fd_sc_hd__inv_1
xup_driver up_in0 up_in1 up_in2 up_in3 up_in4 up_in5 up_in6 up_in7 up_in8 up_in9 up_in10 up_in11 up_in12 up_in13 up_in14 up_in15 up_in16 up_in17 up_b9a up_b9b up_b8a up_b8b up_b7a up_b7b up_b6a up_b6b up_b5a up_b5b up_b4a up_b4b up_b3a up_b3b up_b2a up_b2b up_b1 up_bx vref 0 cdac_driver
xup_array top_n up_b9a up_b9b up_b8a up_b8b up_b7a up_b7b up_b6a up_b6b up_b5a up_b5b up_b4a up_b4b up_b3a up_b3b up_b2a up_b2b up_b1 up_bx 0 cdac_array
cup_b9a up_b9a 0 192f  $ bottom plate to substrate and wiring, 1.5 fF a unit (estimate)
cup_b9b up_b9b 0 192f
cup_b8a up_b8a 0 96f
cup_b8b up_b8b 0 96f
cup_b7a up_b7a 0 48f
cup_b7b up_b7b 0 48f
cup_b6a up_b6a 0 24f
cup_b6b up_b6b 0 24f
cup_b5a up_b5a 0 12f
cup_b5b up_b5b 0 12f
cup_b4a up_b4a 0 6f
cup_b4b up_b4b 0 6f
cup_b3a up_b3a 0 3f
cup_b3b up_b3b 0 3f
cup_b2a up_b2a 0 1.5f
cup_b2b up_b2b 0 1.5f
cup_b1 up_b1 0 1.5f
cup_bx up_bx 0 1.5f
croute_up top_n 0 2.4f  $ route to the comparator and switches
ccomparator_up top_n 0 6f
rsource_up cm_source up_input 1k
xsample_buffer_up sample_logic 0 0 logic logic up_sample sky130_fd_sc_hd__buf_2
xswitch_up up_input top_n up_sample avdd 0 boot_switch

* down array on top_p
vdown_b9a down_b9a_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd})
vdown_b9b down_b9b_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd} 5.000u {1*vdd} 5.001u {0*vdd} 5.250u {0*vdd} 5.251u {1*vdd})
vdown_b8a down_b8a_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd})
vdown_b8b down_b8b_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd} 5.500u {1*vdd} 5.501u {0*vdd} 5.750u {0*vdd} 5.751u {1*vdd})
vdown_b7a down_b7a_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd})
vdown_b7b down_b7b_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd} 6.000u {1*vdd} 6.001u {0*vdd} 6.250u {0*vdd} 6.251u {1*vdd})
vdown_b6a down_b6a_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd})
vdown_b6b down_b6b_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd} 6.500u {1*vdd} 6.501u {0*vdd} 6.750u {0*vdd} 6.751u {1*vdd})
vdown_b5a down_b5a_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd})
vdown_b5b down_b5b_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd} 7.000u {1*vdd} 7.001u {0*vdd} 7.250u {0*vdd} 7.251u {1*vdd})
vdown_b4a down_b4a_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd})
vdown_b4b down_b4b_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd} 7.500u {1*vdd} 7.501u {0*vdd} 7.750u {0*vdd} 7.751u {1*vdd})
vdown_b3a down_b3a_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd})
vdown_b3b down_b3b_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd} 8.000u {1*vdd} 8.001u {0*vdd} 8.250u {0*vdd} 8.251u {1*vdd})
vdown_b2a down_b2a_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd})
vdown_b2b down_b2b_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd} 8.500u {1*vdd} 8.501u {0*vdd} 8.750u {0*vdd} 8.751u {1*vdd})
vdown_b1 down_b1_source 0 pwl(0 {0*vdd} 3.000u {0*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {0*vdd} 9.250u {0*vdd} 9.251u {1*vdd} 9.500u {1*vdd} 9.501u {0*vdd})
vdown_bx down_bx_source 0 pwl(0 {1*vdd} 3.000u {1*vdd} 3.001u {0*vdd} 3.500u {0*vdd} 3.501u {1*vdd} 4.200u {1*vdd} 4.201u {1*vdd} 9.750u {1*vdd} 9.751u {0*vdd} 10.000u {0*vdd} 10.001u {1*vdd})
rdown_b9a down_b9a_source down_b9a_logic 100
xdown_b9a_inverter down_b9a_logic 0 0 logic logic down_in0 sky130_fd_sc_hd__inv_1
rdown_b9b down_b9b_source down_b9b_logic 100
xdown_b9b_inverter down_b9b_logic 0 0 logic logic down_in1 sky130_fd_sc_hd__inv_1
rdown_b8a down_b8a_source down_b8a_logic 100
xdown_b8a_inverter down_b8a_logic 0 0 logic logic down_in2 sky130_fd_sc_hd__inv_1
rdown_b8b down_b8b_source down_b8b_logic 100
xdown_b8b_inverter down_b8b_logic 0 0 logic logic down_in3 sky130_fd_sc_hd__inv_1
rdown_b7a down_b7a_source down_b7a_logic 100
xdown_b7a_inverter down_b7a_logic 0 0 logic logic down_in4 sky130_fd_sc_hd__inv_1
rdown_b7b down_b7b_source down_b7b_logic 100
xdown_b7b_inverter down_b7b_logic 0 0 logic logic down_in5 sky130_fd_sc_hd__inv_1
rdown_b6a down_b6a_source down_b6a_logic 100
xdown_b6a_inverter down_b6a_logic 0 0 logic logic down_in6 sky130_fd_sc_hd__inv_1
rdown_b6b down_b6b_source down_b6b_logic 100
xdown_b6b_inverter down_b6b_logic 0 0 logic logic down_in7 sky130_fd_sc_hd__inv_1
rdown_b5a down_b5a_source down_b5a_logic 100
xdown_b5a_inverter down_b5a_logic 0 0 logic logic down_in8 sky130_fd_sc_hd__inv_1
rdown_b5b down_b5b_source down_b5b_logic 100
xdown_b5b_inverter down_b5b_logic 0 0 logic logic down_in9 sky130_fd_sc_hd__inv_1
rdown_b4a down_b4a_source down_b4a_logic 100
xdown_b4a_inverter down_b4a_logic 0 0 logic logic down_in10 sky130_fd_sc_hd__inv_1
rdown_b4b down_b4b_source down_b4b_logic 100
xdown_b4b_inverter down_b4b_logic 0 0 logic logic down_in11 sky130_fd_sc_hd__inv_1
rdown_b3a down_b3a_source down_b3a_logic 100
xdown_b3a_inverter down_b3a_logic 0 0 logic logic down_in12 sky130_fd_sc_hd__inv_1
rdown_b3b down_b3b_source down_b3b_logic 100
xdown_b3b_inverter down_b3b_logic 0 0 logic logic down_in13 sky130_fd_sc_hd__inv_1
rdown_b2a down_b2a_source down_b2a_logic 100
xdown_b2a_inverter down_b2a_logic 0 0 logic logic down_in14 sky130_fd_sc_hd__inv_1
rdown_b2b down_b2b_source down_b2b_logic 100
xdown_b2b_inverter down_b2b_logic 0 0 logic logic down_in15 sky130_fd_sc_hd__inv_1
rdown_b1 down_b1_source down_b1_logic 100
xdown_b1_inverter down_b1_logic 0 0 logic logic down_in16 sky130_fd_sc_hd__inv_1
rdown_bx down_bx_source down_bx_logic 100
xdown_bx_inverter down_bx_logic 0 0 logic logic down_in17 sky130_fd_sc_hd__inv_1
xdown_driver down_in0 down_in1 down_in2 down_in3 down_in4 down_in5 down_in6 down_in7 down_in8 down_in9 down_in10 down_in11 down_in12 down_in13 down_in14 down_in15 down_in16 down_in17 down_b9a down_b9b down_b8a down_b8b down_b7a down_b7b down_b6a down_b6b down_b5a down_b5b down_b4a down_b4b down_b3a down_b3b down_b2a down_b2b down_b1 down_bx vref 0 cdac_driver
xdown_array top_p down_b9a down_b9b down_b8a down_b8b down_b7a down_b7b down_b6a down_b6b down_b5a down_b5b down_b4a down_b4b down_b3a down_b3b down_b2a down_b2b down_b1 down_bx 0 cdac_array
cdown_b9a down_b9a 0 192f  $ bottom plate to substrate and wiring, 1.5 fF a unit (estimate)
cdown_b9b down_b9b 0 192f
cdown_b8a down_b8a 0 96f
cdown_b8b down_b8b 0 96f
cdown_b7a down_b7a 0 48f
cdown_b7b down_b7b 0 48f
cdown_b6a down_b6a 0 24f
cdown_b6b down_b6b 0 24f
cdown_b5a down_b5a 0 12f
cdown_b5b down_b5b 0 12f
cdown_b4a down_b4a 0 6f
cdown_b4b down_b4b 0 6f
cdown_b3a down_b3a 0 3f
cdown_b3b down_b3b 0 3f
cdown_b2a down_b2a 0 1.5f
cdown_b2b down_b2b 0 1.5f
cdown_b1 down_b1 0 1.5f
cdown_bx down_bx 0 1.5f
croute_down top_p 0 2.4f
ccomparator_down top_p 0 6f
rsource_down cm_source down_input 1k
xsample_buffer_down sample_logic 0 0 logic logic down_sample sky130_fd_sc_hd__buf_2
xswitch_down down_input top_p down_sample avdd 0 boot_switch

.tran 1n 10.50u
.options method=gear maxstep=2n

.control
run
let supply = v(vref)[0]

* parked leakage at S0
meas tran parked avg i(vvref) from=2u to=3u
let leak_na = -parked * 1e9
echo leak_na = $&leak_na

* full-scale rise of every channel, top plates tracking
meas tran charge_rise integ i(vvref) from=3.5u to=4.2u
meas tran charge_fall integ i(vvref) from=3.0u to=3.5u
let energy_fj = -charge_rise * supply * 1e15
let energy_fall_fj = -charge_fall * supply * 1e15
echo energy_fj = $&energy_fj
echo energy_fall_fj = $&energy_fall_fj

* Settling: last time within the step window that the bottom plate is more than
* 0.1 LSB x (C_total / C_group) of VREF = 0.1 VREF / units from its final level.
let settle_ns = 0
let error = abs(v(up_b9b) - 1*supply) gt (0.1*supply/128)
let window = (time ge 5.000e-6) * (time le 5.250e-6)
let edge_ns = (vecmax(error * window * time) - 5.000e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b9b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b9b) - 0*supply) gt (0.1*supply/128)
let window = (time ge 5.000e-6) * (time le 5.250e-6)
let edge_ns = (vecmax(error * window * time) - 5.000e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b9b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b9b) - 0*supply) gt (0.1*supply/128)
let window = (time ge 5.250e-6) * (time le 5.500e-6)
let edge_ns = (vecmax(error * window * time) - 5.250e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b9b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b9b) - 1*supply) gt (0.1*supply/128)
let window = (time ge 5.250e-6) * (time le 5.500e-6)
let edge_ns = (vecmax(error * window * time) - 5.250e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b9b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b8b) - 1*supply) gt (0.1*supply/64)
let window = (time ge 5.500e-6) * (time le 5.750e-6)
let edge_ns = (vecmax(error * window * time) - 5.500e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b8b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b8b) - 0*supply) gt (0.1*supply/64)
let window = (time ge 5.500e-6) * (time le 5.750e-6)
let edge_ns = (vecmax(error * window * time) - 5.500e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b8b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b8b) - 0*supply) gt (0.1*supply/64)
let window = (time ge 5.750e-6) * (time le 6.000e-6)
let edge_ns = (vecmax(error * window * time) - 5.750e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b8b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b8b) - 1*supply) gt (0.1*supply/64)
let window = (time ge 5.750e-6) * (time le 6.000e-6)
let edge_ns = (vecmax(error * window * time) - 5.750e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b8b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b7b) - 1*supply) gt (0.1*supply/32)
let window = (time ge 6.000e-6) * (time le 6.250e-6)
let edge_ns = (vecmax(error * window * time) - 6.000e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b7b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b7b) - 0*supply) gt (0.1*supply/32)
let window = (time ge 6.000e-6) * (time le 6.250e-6)
let edge_ns = (vecmax(error * window * time) - 6.000e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b7b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b7b) - 0*supply) gt (0.1*supply/32)
let window = (time ge 6.250e-6) * (time le 6.500e-6)
let edge_ns = (vecmax(error * window * time) - 6.250e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b7b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b7b) - 1*supply) gt (0.1*supply/32)
let window = (time ge 6.250e-6) * (time le 6.500e-6)
let edge_ns = (vecmax(error * window * time) - 6.250e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b7b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b6b) - 1*supply) gt (0.1*supply/16)
let window = (time ge 6.500e-6) * (time le 6.750e-6)
let edge_ns = (vecmax(error * window * time) - 6.500e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b6b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b6b) - 0*supply) gt (0.1*supply/16)
let window = (time ge 6.500e-6) * (time le 6.750e-6)
let edge_ns = (vecmax(error * window * time) - 6.500e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b6b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b6b) - 0*supply) gt (0.1*supply/16)
let window = (time ge 6.750e-6) * (time le 7.000e-6)
let edge_ns = (vecmax(error * window * time) - 6.750e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b6b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b6b) - 1*supply) gt (0.1*supply/16)
let window = (time ge 6.750e-6) * (time le 7.000e-6)
let edge_ns = (vecmax(error * window * time) - 6.750e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b6b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b5b) - 1*supply) gt (0.1*supply/8)
let window = (time ge 7.000e-6) * (time le 7.250e-6)
let edge_ns = (vecmax(error * window * time) - 7.000e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b5b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b5b) - 0*supply) gt (0.1*supply/8)
let window = (time ge 7.000e-6) * (time le 7.250e-6)
let edge_ns = (vecmax(error * window * time) - 7.000e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b5b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b5b) - 0*supply) gt (0.1*supply/8)
let window = (time ge 7.250e-6) * (time le 7.500e-6)
let edge_ns = (vecmax(error * window * time) - 7.250e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b5b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b5b) - 1*supply) gt (0.1*supply/8)
let window = (time ge 7.250e-6) * (time le 7.500e-6)
let edge_ns = (vecmax(error * window * time) - 7.250e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b5b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b4b) - 1*supply) gt (0.1*supply/4)
let window = (time ge 7.500e-6) * (time le 7.750e-6)
let edge_ns = (vecmax(error * window * time) - 7.500e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b4b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b4b) - 0*supply) gt (0.1*supply/4)
let window = (time ge 7.500e-6) * (time le 7.750e-6)
let edge_ns = (vecmax(error * window * time) - 7.500e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b4b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b4b) - 0*supply) gt (0.1*supply/4)
let window = (time ge 7.750e-6) * (time le 8.000e-6)
let edge_ns = (vecmax(error * window * time) - 7.750e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b4b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b4b) - 1*supply) gt (0.1*supply/4)
let window = (time ge 7.750e-6) * (time le 8.000e-6)
let edge_ns = (vecmax(error * window * time) - 7.750e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b4b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b3b) - 1*supply) gt (0.1*supply/2)
let window = (time ge 8.000e-6) * (time le 8.250e-6)
let edge_ns = (vecmax(error * window * time) - 8.000e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b3b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b3b) - 0*supply) gt (0.1*supply/2)
let window = (time ge 8.000e-6) * (time le 8.250e-6)
let edge_ns = (vecmax(error * window * time) - 8.000e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b3b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b3b) - 0*supply) gt (0.1*supply/2)
let window = (time ge 8.250e-6) * (time le 8.500e-6)
let edge_ns = (vecmax(error * window * time) - 8.250e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b3b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b3b) - 1*supply) gt (0.1*supply/2)
let window = (time ge 8.250e-6) * (time le 8.500e-6)
let edge_ns = (vecmax(error * window * time) - 8.250e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b3b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b2b) - 1*supply) gt (0.1*supply/1)
let window = (time ge 8.500e-6) * (time le 8.750e-6)
let edge_ns = (vecmax(error * window * time) - 8.500e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b2b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b2b) - 0*supply) gt (0.1*supply/1)
let window = (time ge 8.500e-6) * (time le 8.750e-6)
let edge_ns = (vecmax(error * window * time) - 8.500e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b2b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b2b) - 0*supply) gt (0.1*supply/1)
let window = (time ge 8.750e-6) * (time le 9.000e-6)
let edge_ns = (vecmax(error * window * time) - 8.750e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b2b_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b2b) - 1*supply) gt (0.1*supply/1)
let window = (time ge 8.750e-6) * (time le 9.000e-6)
let edge_ns = (vecmax(error * window * time) - 8.750e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b2b_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b1) - 1*supply) gt (0.1*supply/1)
let window = (time ge 9.000e-6) * (time le 9.250e-6)
let edge_ns = (vecmax(error * window * time) - 9.000e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b1_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_b1) - 0*supply) gt (0.1*supply/1)
let window = (time ge 9.250e-6) * (time le 9.500e-6)
let edge_ns = (vecmax(error * window * time) - 9.250e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_b1_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b1) - 1*supply) gt (0.1*supply/1)
let window = (time ge 9.250e-6) * (time le 9.500e-6)
let edge_ns = (vecmax(error * window * time) - 9.250e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b1_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_b1) - 0*supply) gt (0.1*supply/1)
let window = (time ge 9.500e-6) * (time le 9.750e-6)
let edge_ns = (vecmax(error * window * time) - 9.500e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_b1_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_bx) - 0*supply) gt (0.1*supply/1)
let window = (time ge 9.750e-6) * (time le 10.000e-6)
let edge_ns = (vecmax(error * window * time) - 9.750e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_bx_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_bx) - 0*supply) gt (0.1*supply/1)
let window = (time ge 9.750e-6) * (time le 10.000e-6)
let edge_ns = (vecmax(error * window * time) - 9.750e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_bx_fall_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(up_bx) - 1*supply) gt (0.1*supply/1)
let window = (time ge 10.000e-6) * (time le 10.250e-6)
let edge_ns = (vecmax(error * window * time) - 10.000e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_up_bx_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
let error = abs(v(down_bx) - 1*supply) gt (0.1*supply/1)
let window = (time ge 10.000e-6) * (time le 10.250e-6)
let edge_ns = (vecmax(error * window * time) - 10.000e-6) * 1e9
let edge_ns = max(edge_ns, 0)
echo settle_down_bx_rise_ns = $&edge_ns
let settle_ns = max(settle_ns, edge_ns)
echo settle_ns = $&settle_ns
rusage all
.endc
.end
