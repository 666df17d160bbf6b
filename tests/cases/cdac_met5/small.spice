* small extracted netlist: two units on top, one on b1, a floating substrate capacitor
C0 top b1 2f
C1 top vss 1.5f
C2 b1 top 0.5f
C3 top VSUBS 3f **FLOATING
C4 b1 vss 0.01p
X0 top b1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 top b1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 b1 vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
.end
