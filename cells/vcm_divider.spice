* VCM divider with wake-up precharge from its own strings
.subckt vcm_divider vcm vcm_fast div_top div_bottom avdd vss

* main strings, seven 714 kohm segments a side
* 0.69 um wide, 0.1% matching a side; 226.49 um is 714.3 kohm
Xtop1 div_top top1 vss sky130_fd_pr__res_xhigh_po_0p69 l=226.49
Xtop2 top1 top2 vss sky130_fd_pr__res_xhigh_po_0p69 l=226.49
Xtop3 top2 top3 vss sky130_fd_pr__res_xhigh_po_0p69 l=226.49
Xtop4 top3 top4 vss sky130_fd_pr__res_xhigh_po_0p69 l=226.49
Xtop5 top4 top5 vss sky130_fd_pr__res_xhigh_po_0p69 l=226.49
Xtop6 top5 top6 vss sky130_fd_pr__res_xhigh_po_0p69 l=226.49
Xtop7 top6 center vss sky130_fd_pr__res_xhigh_po_0p69 l=226.49
Xbottom1 center bottom1 vss sky130_fd_pr__res_xhigh_po_0p69 l=226.49
Xbottom2 bottom1 bottom2 vss sky130_fd_pr__res_xhigh_po_0p69 l=226.49
Xbottom3 bottom2 bottom3 vss sky130_fd_pr__res_xhigh_po_0p69 l=226.49
Xbottom4 bottom3 bottom4 vss sky130_fd_pr__res_xhigh_po_0p69 l=226.49
Xbottom5 bottom4 bottom5 vss sky130_fd_pr__res_xhigh_po_0p69 l=226.49
Xbottom6 bottom5 bottom6 vss sky130_fd_pr__res_xhigh_po_0p69 l=226.49
Xbottom7 bottom6 div_bottom vss sky130_fd_pr__res_xhigh_po_0p69 l=226.49

* isolation switch, string center to vcm
* It opens while the strings change back to series and closes after the reconnect
* delay, so the string switches' channel charge and the string's own relaxation
* never reach vcm. Without it vcm moved 1.1 to 1.8 mV after the precharge.
* lvt for mid-rail drive at 1.62 V; 1 um keeps the edge feedthrough near 0.4 mV
Xisolate_n center window_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt, same size as the NMOS for balanced injection
Xisolate_p center window vcm avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
* 1 pF MIM; more slows the divider in run mode
Xdecouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* precharge, all fourteen segments in parallel
* Every segment then lies between a rail and the center, so the precharge level
* keeps the strings' own ratio to first order and the source is 51 kohm.
* junction switches, odd nodes of the top string and even nodes of the bottom one
* lvt for mid-rail drive; 3 kohm at ss_cold, mismatch below 0.1 mV at vcm
Xjoin_top1 top1 parallel center vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt, 3 kohm at ss_cold
Xjoin_top3 top3 parallel center vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt, 3 kohm at ss_cold
Xjoin_top5 top5 parallel center vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt, 3 kohm at ss_cold
Xjoin_bottom2 bottom2 parallel center vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt, 3 kohm at ss_cold
Xjoin_bottom4 bottom4 parallel center vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt, 3 kohm at ss_cold
Xjoin_bottom6 bottom6 parallel center vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rail switches, even nodes of the top string and odd nodes of the bottom one
* hvt, about 200 ohm, within 25 ohm of the NMOS at every corner
Xrail_top2 top2 parallel_b avdd avdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* hvt, about 200 ohm
Xrail_top4 top4 parallel_b avdd avdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* hvt, about 200 ohm
Xrail_top6 top6 parallel_b avdd avdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 200 ohm; at L = 0.15 it leaks less than at 0.35
Xrail_bottom1 bottom1 parallel vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 200 ohm
Xrail_bottom3 bottom3 parallel vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 200 ohm
Xrail_bottom5 bottom5 parallel vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch drive
* The string switches follow vcm_fast four and five inverters later, two after
* the isolation switch has opened.
* long L, off in power-down
Xinvert1_n fast_b vcm_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hvt, off while running
Xinvert1_p fast_b vcm_fast avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* delay stage
Xinvert2_n late fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hvt, twice the NMOS width
Xinvert2_p late fast_b avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* delay stage
Xinvert3_n late_b late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hvt, twice the NMOS width
Xinvert3_p late_b late avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* drives 6 junction and 3 rail NMOS gates, about 80 fF
Xinvert4_n parallel late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hvt, twice the NMOS width
Xinvert4_p parallel late_b avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives 3 rail PMOS gates, about 80 fF
Xinvert5_n parallel_b parallel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hvt, twice the NMOS width
Xinvert5_p parallel_b parallel avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reconnect delay
* held is pulled up while vcm_fast is high and discharges through 2 Mohm onto
* 0.5 pF after it falls. It draws no static current.
* hvt, charges 0.5 pF within 50 ns
Xhold_p held fast_b avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 0.35 um wide, 271 um is 2 Mohm
Xdelay held hold_low vss sky130_fd_pr__res_xhigh_po_0p35 l=271
* far below 2 Mohm on
Xhold_n hold_low fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.5 pF MIM; the delay is 1.1 us at tt, 0.8 to 1.6 us over the corners
Xhold_cap held vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* long L, limits the current while held ramps through mid-rail
Xheld_b_n held_b held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hvt, long L
Xheld_b_p held_b held avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
* sharpens the edge
Xheld_c_n held_c held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hvt, twice the NMOS width
Xheld_c_p held_c held_b avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* high once the delay has run out
Xexpired_n expired held_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hvt, twice the NMOS width
Xexpired_p expired held_c avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* isolation window, NOR of vcm_fast and expired
* hvt, series pair at twice the inverter width
Xwindow_p1 window_mid vcm_fast avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
* hvt, series pair
Xwindow_p2 window expired window_mid avdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
* long L, off in power-down
Xwindow_n1 window vcm_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* long L
Xwindow_n2 window expired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* isolation NMOS drive
Xwindow_b_n window_b window vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hvt, twice the NMOS width
Xwindow_b_p window_b window avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends vcm_divider
