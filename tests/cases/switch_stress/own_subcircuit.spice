* a device that is neither a transistor, a resistor nor a capacitor
.subckt boot_switch in out sample avdd vss
xswitch in gate out vss sky130_fd_pr__nfet_01v8 w=15 l=0.15
xinner gate out helper
.ends boot_switch
