* NEVE-SAR analog top: switches, split DAC, comparator, divider, power-down and logic interface
.subckt sar_analog inp inn vcm avdd vss vref clk pd
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9
+ line10 line11 line12 line13 line14 line15 line16 line17 line18 line19
+ line_sample line_comp_en line_vcm_fast decision

* Logic interface on AVDD. DVDD must be tied to AVDD: a lower DVDD would leave the
* PMOS of every buffer fed by a high line partly on in power-down.
* up array: inverter, then the inverting driver, so bottom plate = line
xiu0  line0  vss vss avdd avdd up0  sky130_fd_sc_hd__inv_1
xiu1  line1  vss vss avdd avdd up1  sky130_fd_sc_hd__inv_1
xiu2  line2  vss vss avdd avdd up2  sky130_fd_sc_hd__inv_1
xiu3  line3  vss vss avdd avdd up3  sky130_fd_sc_hd__inv_1
xiu4  line4  vss vss avdd avdd up4  sky130_fd_sc_hd__inv_1
xiu5  line5  vss vss avdd avdd up5  sky130_fd_sc_hd__inv_1
xiu6  line6  vss vss avdd avdd up6  sky130_fd_sc_hd__inv_1
xiu7  line7  vss vss avdd avdd up7  sky130_fd_sc_hd__inv_1
xiu8  line8  vss vss avdd avdd up8  sky130_fd_sc_hd__inv_1
xiu9  line9  vss vss avdd avdd up9  sky130_fd_sc_hd__inv_1
xiu10 line10 vss vss avdd avdd up10 sky130_fd_sc_hd__inv_1
xiu11 line11 vss vss avdd avdd up11 sky130_fd_sc_hd__inv_1
xiu12 line12 vss vss avdd avdd up12 sky130_fd_sc_hd__inv_1
xiu13 line13 vss vss avdd avdd up13 sky130_fd_sc_hd__inv_1
xiu14 line14 vss vss avdd avdd up14 sky130_fd_sc_hd__inv_1
xiu15 line15 vss vss avdd avdd up15 sky130_fd_sc_hd__inv_1
xiu16 line16 vss vss avdd avdd up16 sky130_fd_sc_hd__inv_1
xiu17 line18 vss vss avdd avdd up17 sky130_fd_sc_hd__inv_1

* down array: buffer, then the inverting driver, so bottom plate = not line
xbd0  line0  vss vss avdd avdd down0  sky130_fd_sc_hd__buf_1
xbd1  line1  vss vss avdd avdd down1  sky130_fd_sc_hd__buf_1
xbd2  line2  vss vss avdd avdd down2  sky130_fd_sc_hd__buf_1
xbd3  line3  vss vss avdd avdd down3  sky130_fd_sc_hd__buf_1
xbd4  line4  vss vss avdd avdd down4  sky130_fd_sc_hd__buf_1
xbd5  line5  vss vss avdd avdd down5  sky130_fd_sc_hd__buf_1
xbd6  line6  vss vss avdd avdd down6  sky130_fd_sc_hd__buf_1
xbd7  line7  vss vss avdd avdd down7  sky130_fd_sc_hd__buf_1
xbd8  line8  vss vss avdd avdd down8  sky130_fd_sc_hd__buf_1
xbd9  line9  vss vss avdd avdd down9  sky130_fd_sc_hd__buf_1
xbd10 line10 vss vss avdd avdd down10 sky130_fd_sc_hd__buf_1
xbd11 line11 vss vss avdd avdd down11 sky130_fd_sc_hd__buf_1
xbd12 line12 vss vss avdd avdd down12 sky130_fd_sc_hd__buf_1
xbd13 line13 vss vss avdd avdd down13 sky130_fd_sc_hd__buf_1
xbd14 line14 vss vss avdd avdd down14 sky130_fd_sc_hd__buf_1
xbd15 line15 vss vss avdd avdd down15 sky130_fd_sc_hd__buf_1
xbd16 line17 vss vss avdd avdd down16 sky130_fd_sc_hd__buf_1
xbd17 line19 vss vss avdd avdd down17 sky130_fd_sc_hd__buf_1

* control lines and pins
xbsample line_sample   vss vss avdd avdd sample   sky130_fd_sc_hd__buf_1
xbenable line_comp_en  vss vss avdd avdd comp_en  sky130_fd_sc_hd__buf_1
xbfast   line_vcm_fast vss vss avdd avdd vcm_fast sky130_fd_sc_hd__buf_1
* comparator clock held high in power-down: the comparator stays in reset and its clock
* gate no longer charges the drawn clk wiring from AVDD on every edge
xgclk    clk pd        vss vss avdd avdd clk_cmp  sky130_fd_sc_hd__or2_1
xbpd     pd            vss vss avdd avdd pd_cell  sky130_fd_sc_hd__buf_1

* bottom-plate drivers
xdrvup up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 up16 up17
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 ub16 ub17 vref vss cdac_driver
xdrvdown down0 down1 down2 down3 down4 down5 down6 down7 down8 down9 down10 down11 down12 down13
+ down14 down15 down16 down17
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 vref vss cdac_driver

* split DAC: "up" on top_n, "down" on top_p
xup   top_n ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 ub15 ub16 ub17 vss cdac_array
xdown top_p db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 vss cdac_array

* top-plate route from the array's port to the comparator and both switches
* estimate: 30 um of 0.3 um met4 a side; the array's own wiring is in its extracted netlist
croute_p top_p vss 2.4f
croute_n top_n vss 2.4f

* sampling switches
xswitchp inp top_p sample avdd vss boot_switch
xswitchn inn top_n sample avdd vss boot_switch

* comparator, decision 1 = top_p > top_n
xcmp top_p top_n clk_cmp comp_en pd_cell decision cmp_supply avdd vss comparator

* common mode and power-down
xpd  pd_cell div_top div_bottom cmp_supply vcm avdd vss power_down
xvcm vcm vcm_fast div_top div_bottom avdd vss vcm_divider
.ends
