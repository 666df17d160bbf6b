NEVE-SAR sequence: small steps, mid-scale carries, 17 to 18, full-scale jumps, beyond full scale
.include $ROOT/cells/sar_analog.spice
.include $ROOT/benches/neve_sar.inc
.include $ROOT/benches/harness.inc

* codes 512 513 510 511 514 511 17 18 17 1023 1006 0, then +1.21 V, just above mid-scale
* after it, and -1.21 V, at code centres
.param lsb = {2*vref/1024}
vdiff vdiff 0 pwl(0 {0.5*lsb}
+ 26.9u {0.5*lsb}     26.91u {1.5*lsb}
+ 42.9u {1.5*lsb}     42.91u {-1.5*lsb}
+ 58.9u {-1.5*lsb}    58.91u {-0.5*lsb}
+ 74.9u {-0.5*lsb}    74.91u {2.5*lsb}
+ 90.9u {2.5*lsb}     90.91u {-0.5*lsb}
+ 106.9u {-0.5*lsb}   106.91u {-494.5*lsb}
+ 122.9u {-494.5*lsb} 122.91u {-493.5*lsb}
+ 138.9u {-493.5*lsb} 138.91u {-494.5*lsb}
+ 154.9u {-494.5*lsb} 154.91u {511.5*lsb}
+ 170.9u {511.5*lsb}  170.91u {494.5*lsb}
+ 186.9u {494.5*lsb}  186.91u {-511.5*lsb}
+ 202.9u {-511.5*lsb} 202.91u 1.21
+ 218.9u 1.21         218.91u {0.5*lsb}
+ 234.9u {0.5*lsb}    234.91u -1.21)
vstart start 0 {vdd}
vpd pd 0 0
vmsb msb_first 0 0
.save v(xmacro.xanalog.top_p) v(xmacro.xanalog.top_n)

.control
* largest step 20 ns: every edge is a breakpoint (doc/notes/whole-circuit-time-step.md)
tran 2n 252u 0 20n
let vref_level = v(vref)[0]
let nframes = 15
.include $ROOT/benches/frames.inc
meas tran top_p_max max v(xmacro.xanalog.top_p) from=12u to=252u
meas tran top_p_min min v(xmacro.xanalog.top_p) from=12u to=252u
meas tran top_n_max max v(xmacro.xanalog.top_n) from=12u to=252u
meas tran top_n_min min v(xmacro.xanalog.top_n) from=12u to=252u
* frame 8 (18 to 17): DIR = 1 trial at cycle 5, DIR = 0 trial at cycle 6
let dir_edge = 11u + 8*16u + 3u
let dir_one = dir_edge - 10n
let dir_zero = dir_edge + 240n
let top_difference = v(xmacro.xanalog.top_p) - v(xmacro.xanalog.top_n)
meas tran diff_dir_one find top_difference at=$&dir_one
meas tran diff_dir_zero find top_difference at=$&dir_zero
let dir_step_mv = (diff_dir_zero - diff_dir_one)*1e3
echo "dir_step_mv = $&dir_step_mv"
let top_max_v = max(top_p_max, top_n_max)
let top_min_v = min(top_p_min, top_n_min)
echo "top_max_v = $&top_max_v"
echo "top_min_v = $&top_min_v"

* extremes in hold alone, sample low; track samples are pushed out of reach
* Frame 13 (hold from 220.75 us) is the conversion from 1023 with an input just above
* mid-scale, which starts from the recoded 1023 after the range decision.
let outside = (time lt 12e-6) + (v(xmacro.xanalog.sample) gt half)
let hold_p = v(xmacro.xanalog.top_p)
let hold_n = v(xmacro.xanalog.top_n)
let hold_max_v = max(vecmax(hold_p - 10*outside), vecmax(hold_n - 10*outside))
let hold_min_v = min(vecmin(hold_p + 10*outside), vecmin(hold_n + 10*outside))
echo "hold_max_v = $&hold_max_v"
echo "hold_min_v = $&hold_min_v"
let case_window = (time lt 220.75e-6) + (time gt 235e-6) + (v(xmacro.xanalog.sample) gt half)
let from_full_max_v = max(vecmax(hold_p - 10*case_window), vecmax(hold_n - 10*case_window))
let from_full_min_v = min(vecmin(hold_p + 10*case_window), vecmin(hold_n + 10*case_window))
echo "from_full_max_v = $&from_full_max_v"
echo "from_full_min_v = $&from_full_min_v"
rusage all
.endc
.end
