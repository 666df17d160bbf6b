* Leakage of single kit cells at ff, 1.98 V, 70 C, each on its own supply, from the operating point
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice ff
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 70
.options num_threads=1
.param vdd=1.98

* flip-flops with D, Q and the clock low, reset or set off: the parked state of most banks
vs1 s1 0 {vdd}
xdfrtp ck1 d1 s1 0 0 s1 s1 q1 sky130_fd_sc_hd__dfrtp_1
vs2 s2 0 {vdd}
xdfxtp ck1 d1 0 0 s2 s2 q2 sky130_fd_sc_hd__dfxtp_1
vs3 s3 0 {vdd}
xdfrbp ck1 d1 s3 0 0 s3 s3 q3 qn3 sky130_fd_sc_hd__dfrbp_1
vck ck1 0 0
vd d1 0 0
* a clock gate with its enable low and CLK high, as the root gate sits in power-down
vs4 s4 0 {vdd}
xgate s4 g4 0 0 s4 s4 gclk4 sky130_fd_sc_hd__dlclkp_1
vg g4 0 0
* small gates with their inputs high and low
vs5 s5 0 {vdd}
xinv0 lo 0 0 s5 s5 y5 sky130_fd_sc_hd__inv_1
vs6 s6 0 {vdd}
xinv1 s6 0 0 s6 s6 y6 sky130_fd_sc_hd__inv_1
vs7 s7 0 {vdd}
xnand0 lo lo 0 0 s7 s7 y7 sky130_fd_sc_hd__nand2_1
vs8 s8 0 {vdd}
xnand1 s8 s8 0 0 s8 s8 y8 sky130_fd_sc_hd__nand2_1
vs9 s9 0 {vdd}
xdelay lo 0 0 s9 s9 y9 sky130_fd_sc_hd__dlygate4sd3_1
vlo lo 0 0

.control
op
let dfrtp_1_na = -i(vs1) * 1e9
let dfxtp_1_na = -i(vs2) * 1e9
let dfrbp_1_na = -i(vs3) * 1e9
let dlclkp_1_na = -i(vs4) * 1e9
let inv_1_in0_na = -i(vs5) * 1e9
let inv_1_in1_na = -i(vs6) * 1e9
let nand2_1_in00_na = -i(vs7) * 1e9
let nand2_1_in11_na = -i(vs8) * 1e9
let dlygate4sd3_1_na = -i(vs9) * 1e9
print dfrtp_1_na dfxtp_1_na dfrbp_1_na dlclkp_1_na inv_1_in0_na inv_1_in1_na nand2_1_in00_na nand2_1_in11_na dlygate4sd3_1_na
.endc
.end
