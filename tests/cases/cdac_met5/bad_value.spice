* extracted netlist with an unreadable value
C0 top b1 2x5f
X0 top b1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
.end
