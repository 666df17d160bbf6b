* extracted netlist with a capacitor line cut short
C0 top b1 2f
C1 top vss
X0 top b1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
.end
