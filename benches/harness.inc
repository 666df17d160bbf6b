* Whole-circuit harness: supplies, clock, reset, input around VCM, the macro
* The bench supplies the nodes vdiff (differential input), start, pd and msb_first.

* saved nodes: what the frame table and the posts read
* All nodes would hold about 2000 vectors of 90,000 points a run, over a gigabyte each.
.save v(avdd) v(vref) i(vavdd) i(vvref) v(vcm) v(pd) v(msb_first) v(valid)
+ v(inp_source) v(inn_source) v(inp) v(inn) v(xmacro.xanalog.sample)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(cycles0) v(cycles1) v(cycles2) v(cycles3) v(cycles4)

* supplies, DVDD tied to AVDD
vavdd avdd 0 {vdd}
vvref vref 0 {vref}

* 2 MHz clock, 1 ns edges, 100 ohm source
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclock clock_source clk 100

* reset released between clock edges, first frame at 11 us
vreset reset_source 0 pwl(0 0 0.8u 0 0.801u {vdd})
rreset reset_source rst_n 1k

* input centred on the VCM pin, clipped to the rails, 1 kohm source per side
binp inp_source 0 v = min(max(v(vcm) + v(vdiff)/2, 0), {vdd})
binn inn_source 0 v = min(max(v(vcm) - v(vdiff)/2, 0), {vdd})
rinp inp_source inp 1k
rinn inn_source inn 1k

* VCM pin and wiring
cvcm vcm 0 2p

xmacro inp inn vcm avdd 0 vref clk rst_n start pd msb_first
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid
+ cycles0 cycles1 cycles2 cycles3 cycles4 neve_sar
