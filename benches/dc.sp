NEVE-SAR DC inputs: eight code centres from -7/8 to +7/8 of full scale, each converted twice
.include $ROOT/cells/sar_analog.spice
.include $ROOT/benches/neve_sar.inc
.include $ROOT/benches/harness.inc

* codes 64 960 192 832 320 704 448 576, two frames each
* No warm-up frame: the reset leaves the previous code at 512, the code that a warm-up frame
* at mid-scale converted, so every input is still converted twice in the same order and each
* search starts from the same previous code. The array starts from its reset state instead of
* a converted 512, so the first frame is a conversion after reset (doc/notes/bench-time.md).
.param lsb = {2*vref/1024}
vdiff vdiff 0 pwl(0 {-447.5*lsb}
+ 42.9u {-447.5*lsb} 42.91u {448.5*lsb}
+ 74.9u {448.5*lsb} 74.91u {-319.5*lsb}
+ 106.9u {-319.5*lsb} 106.91u {320.5*lsb}
+ 138.9u {320.5*lsb} 138.91u {-191.5*lsb}
+ 170.9u {-191.5*lsb} 170.91u {192.5*lsb}
+ 202.9u {192.5*lsb} 202.91u {-63.5*lsb}
+ 234.9u {-63.5*lsb} 234.91u {64.5*lsb})
vstart start 0 {vdd}
vpd pd 0 0
vmsb msb_first 0 0

.control
* largest step 20 ns: every edge is a breakpoint (doc/notes/whole-circuit-time-step.md)
tran 2n 267.2u 0 20n
let vref_level = v(vref)[0]
let nframes = 16
.include $ROOT/benches/frames.inc
rusage all
.endc
.end
