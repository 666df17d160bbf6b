* NEVE-SAR double-tail dynamic comparator with clock gate and output SR latch

.subckt comparator inp inn clk comp_en pd decision supply avdd vss

* clock gate: eval = comp_en & !clk
* The en_b PMOS sits at the rail, so a running clk with comp_en low draws nothing from supply.
xgate_en_p en_b comp_en supply supply sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, logic only
xgate_en_n en_b comp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, logic only
xgate_nor_pe gate_mid en_b supply supply sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, series pair
xgate_nor_pc eval clk gate_mid supply sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, series pair
xgate_nor_nc eval clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, logic only
xgate_nor_ne eval en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, logic only
xgate_inv_p eval_b eval supply supply sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives two reset gates
xgate_inv_n eval_b eval vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives two reset gates

* first stage: integrating preamp
* The current limiter sits below the tail switch, so its long channel never floats and its
* drain stays at vss through reset.
xin_p fp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion at AVDD/2, gm/Id 21 to 26, 3.6 fF input
xin_n fn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion at AVDD/2, gm/Id 21 to 26, 3.6 fF input
xtail tail eval tail_limit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum switch, the limiter sets the current
xlimit tail_limit supply vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long L sets a few uA of tail, 15 um is the ss model limit
xpre_p fp eval supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, precharge in 250 ns is ample
xpre_n fn eval supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, precharge in 250 ns is ample
xcap_p vss fp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 um2 of gate, integration capacitance sets the noise
xcap_n vss fn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 um2 of gate, integration capacitance sets the noise

* second stage: latch fed through PMOS inputs, so nothing flows while fp and fn are high
xlatch_ip latch_p fp supply supply sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ hvt, off until fp falls one threshold
xlatch_in latch_n fn supply supply sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ hvt, off until fn falls one threshold
xlatch_pp outp outn latch_p supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, regeneration speed
xlatch_pn outn outp latch_n supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, regeneration speed
xlatch_np outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, regeneration speed
xlatch_nn outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, regeneration speed
xlatch_rp outp eval_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum reset switch
xlatch_rn outn eval_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum reset switch

* output SR latch: set by outp, reset by outn
xsr_set_pa sr_set_mid outn supply supply sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, series pair
xsr_set_pb q q_b sr_set_mid supply sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, series pair
xsr_set_na q outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, logic only
xsr_set_nb q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, logic only
xsr_rst_pa sr_rst_mid outp supply supply sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, series pair
xsr_rst_pb q_b q sr_rst_mid supply sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, series pair
xsr_rst_na q_b outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, logic only
xsr_rst_nb q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, logic only

* output isolation: decision = !q_b & !pd, on the always-on avdd
* supply is switched off in power-down and decays over seconds, so q_b passes mid-rail.
* The pd device in series with the PMOS pair and the pd pull-down hold decision low
* from the always-on side, and the logic's first gate never sees a mid-rail input.
xout_pa out_mid pd avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair, hvt for power-down leakage
xout_pb decision q_b out_mid avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair, drives the logic input
xout_nq decision q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives the logic input
xout_nd decision pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds decision low in power-down

.ends comparator
