* Bootstrapped NMOS sampling switch, sample high = track
.subckt boot_switch in out sample avdd vss

* sampling switch
* The gate is boosted from the input side. While the top plate lags a fast input step, the
* series resistor takes most of the step, so the channel sees about an eighth of it and the
* gate stays within 1.98 V of the top plate at any source impedance.
xseries in switch_in vss sky130_fd_pr__res_high_po w=1.41 l=1  $ 450 ohm at ff_hot, 7x the channel
* Two fingers with the top plate on the shared middle diffusion, for a smaller top-plate junction
xswitch switch_in gate out vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=4.35 as=2.18 pd=31.16 ps=15.58  $ 80 ohm at ss_cold, cell Ron 650 ohm against 1 kohm

* boost capacitor
xboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 300 fF, ~9x the gate node, gate at vin + 0.9 AVDD

* hold: recharge the boost capacitor
xcharge_top avdd gate boost_top boost_top sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 500 ns hold is ample, hvt for track droop
xcharge_bottom boost_bottom hold_late vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds the gate within 2 mV of ground when the input falls in hold

* track: boost_bottom follows the input
* The transmission gate on sample and sample_bar cuts the pin off at the hold edge before
* anything moves boost_bottom. xinput on the boosted gate keeps the turn-on self-timed.
xfeed_n switch_in sample feed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low inputs
xfeed_p switch_in sample_bar feed avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ high inputs, standard Vt for mid-rail at ss_cold
xinput feed gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ settles boost_bottom in a few ns, slow enough for the gate to follow
xfeed_clear feed hold_late boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, feed would float below ground in hold

* gate transfer
xgate boost_top pgate gate boost_top sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ hvt, power-down leakage path
xpgate_up avdd hold_late_bar pgate avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ overpowers xpgate_follow at the hold edge
xpgate_start pgate sample boost_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ overpowers xpgate_up until hold_late_bar rises
xpgate_follow pgate gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeps pgate at the input, weak so xpgate_up wins

* gate release into the grounded boost_bottom
* Vds stays within the boost voltage, because boost_bottom is grounded before pgate rises.
xrelease gate pgate boost_bottom vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 35 fF gate node in about 1 ns, holds it against input edges in hold

* hold-edge order: input cut, boost_bottom grounded, pgate up and gate released
* pfet_01v8_hvt at w=0.42 l=0.5 is avoided: that bin fails the model check at ss and
* leaks 70 nA when off. The delays come from PMOS gate capacitors, not long channels,
* because a long channel kicks its output 0.3 V below ground when track starts.
xinvert_p sample_bar sample avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast cut of xfeed_p
xinvert_n sample_bar sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xdelay_p sample_late sample_bar avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, not timed
xdelay_n sample_late sample_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, the capacitor sets the delay
xdelay_cap avdd sample_late avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 3.5 fF, delay after the cut
xlate_p1 late_mid sample avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, slow rise adds margin
xlate_p2 hold_late sample_late late_mid avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, slow rise adds margin
xlate_n1 hold_late sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long L, boost_bottom takes the charge of pgate first
xlate_n2 hold_late sample_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xlate_bar_p hold_late_bar hold_late avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, drives one gate
xlate_bar_n hold_late_bar hold_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, the capacitor sets the delay
xlate_bar_cap1 avdd hold_late_bar avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 3.5 fF, pgate rises after boost_bottom is down
xlate_bar_cap2 avdd hold_late_bar avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 3.5 fF, pgate rises after boost_bottom is down

.ends boot_switch
