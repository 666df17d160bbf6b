* no boot_switch here
.subckt other a b
xother a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
