* The same switch as extracted: kit devices and plain wiring capacitors
.subckt boot_switch in out sample avdd vss
xseries in inner vss sky130_fd_pr__res_high_po w=1.41 l=1
xswitch inner gate out vss sky130_fd_pr__nfet_01v8 w=15 l=0.15
+ ad=4.35 as=4.35 pd=30.58 ps=30.58
xboost gate inner sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcharge avdd sample gate avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5
C0 gate vss 1.2f
c1 out sample 0.3f
R0 inner in 12
.ends boot_switch
