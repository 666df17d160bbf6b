NEVE-SAR power-down over the decay of the switched comparator supply
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* In power-down the comparator's header is off and cmp_supply decays over seconds
* through leakage alone, too slowly for a transient. Each copy below starts with
* cmp_supply set by .ic at one level of that decay and the SR latch holding 1 or 0, so
* the copies together sample the whole decay. Each copy has its own AVDD source.
* The divider is left out (its header and footer are off, and the pd bench holds
* its leakage), because its behavioural resistors would triple the run time.

* PD high, CLK running, comp_en low, as the logic leaves them
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclock clock_source clk 100
vpd pd_source 0 {vdd}
rpd pd_source pd 1k
vlow low 0 0

* top plates held apart, as a conversion can leave them
vtop_p top_p 0 1.59
vtop_n top_n 0 0.21

.subckt domain clk pd low top_p top_n avdd vss
xgclk    clk pd  vss vss avdd avdd clk_cmp  sky130_fd_sc_hd__or2_1
xbpd     pd  vss vss avdd avdd pd_cell  sky130_fd_sc_hd__buf_1
xbenable low vss vss avdd avdd comp_en  sky130_fd_sc_hd__buf_1
xcmp top_p top_n clk_cmp comp_en pd_cell decision cmp_supply avdd vss comparator
xpd  pd_cell div_top div_bottom cmp_supply vcm avdd vss power_down
cvcm vcm vss 2p
* the logic's first gate, on DVDD tied to AVDD
xlogic decision vss vss avdd avdd decision_logic sky130_fd_sc_hd__buf_1
.ends domain

vavdd0 avdd0 0 {vdd}
vavdd1 avdd1 0 {vdd}
vavdd2 avdd2 0 {vdd}
vavdd3 avdd3 0 {vdd}
vavdd4 avdd4 0 {vdd}
vavdd5 avdd5 0 {vdd}
vavdd6 avdd6 0 {vdd}
vavdd7 avdd7 0 {vdd}
vavdd8 avdd8 0 {vdd}
vavdd9 avdd9 0 {vdd}
vavdd10 avdd10 0 {vdd}
vavdd11 avdd11 0 {vdd}
vavdd12 avdd12 0 {vdd}
vavdd13 avdd13 0 {vdd}
vavdd14 avdd14 0 {vdd}
vavdd15 avdd15 0 {vdd}
x0 clk pd low top_p top_n avdd0 0 domain
x1 clk pd low top_p top_n avdd1 0 domain
x2 clk pd low top_p top_n avdd2 0 domain
x3 clk pd low top_p top_n avdd3 0 domain
x4 clk pd low top_p top_n avdd4 0 domain
x5 clk pd low top_p top_n avdd5 0 domain
x6 clk pd low top_p top_n avdd6 0 domain
x7 clk pd low top_p top_n avdd7 0 domain
x8 clk pd low top_p top_n avdd8 0 domain
x9 clk pd low top_p top_n avdd9 0 domain
x10 clk pd low top_p top_n avdd10 0 domain
x11 clk pd low top_p top_n avdd11 0 domain
x12 clk pd low top_p top_n avdd12 0 domain
x13 clk pd low top_p top_n avdd13 0 domain
x14 clk pd low top_p top_n avdd14 0 domain
x15 clk pd low top_p top_n avdd15 0 domain

* rail at 100% to 0% of AVDD, latch holding 1 (copies 0 to 7) and 0 (copies 8 to 15)
.ic v(x0.cmp_supply)={1.0*vdd} v(x0.xcmp.q)={1.0*vdd} v(x0.xcmp.q_b)=0
.ic v(x1.cmp_supply)={0.8*vdd} v(x1.xcmp.q)={0.8*vdd} v(x1.xcmp.q_b)=0
.ic v(x2.cmp_supply)={0.6*vdd} v(x2.xcmp.q)={0.6*vdd} v(x2.xcmp.q_b)=0
.ic v(x3.cmp_supply)={0.5*vdd} v(x3.xcmp.q)={0.5*vdd} v(x3.xcmp.q_b)=0
.ic v(x4.cmp_supply)={0.4*vdd} v(x4.xcmp.q)={0.4*vdd} v(x4.xcmp.q_b)=0
.ic v(x5.cmp_supply)={0.3*vdd} v(x5.xcmp.q)={0.3*vdd} v(x5.xcmp.q_b)=0
.ic v(x6.cmp_supply)={0.2*vdd} v(x6.xcmp.q)={0.2*vdd} v(x6.xcmp.q_b)=0
.ic v(x7.cmp_supply)=0 v(x7.xcmp.q)=0 v(x7.xcmp.q_b)=0
.ic v(x8.cmp_supply)={1.0*vdd} v(x8.xcmp.q)=0 v(x8.xcmp.q_b)={1.0*vdd}
.ic v(x9.cmp_supply)={0.8*vdd} v(x9.xcmp.q)=0 v(x9.xcmp.q_b)={0.8*vdd}
.ic v(x10.cmp_supply)={0.6*vdd} v(x10.xcmp.q)=0 v(x10.xcmp.q_b)={0.6*vdd}
.ic v(x11.cmp_supply)={0.5*vdd} v(x11.xcmp.q)=0 v(x11.xcmp.q_b)={0.5*vdd}
.ic v(x12.cmp_supply)={0.4*vdd} v(x12.xcmp.q)=0 v(x12.xcmp.q_b)={0.4*vdd}
.ic v(x13.cmp_supply)={0.3*vdd} v(x13.xcmp.q)=0 v(x13.xcmp.q_b)={0.3*vdd}
.ic v(x14.cmp_supply)={0.2*vdd} v(x14.xcmp.q)=0 v(x14.xcmp.q_b)={0.2*vdd}
.ic v(x15.cmp_supply)=0 v(x15.xcmp.q)=0 v(x15.xcmp.q_b)=0

.control
save i(vavdd0) i(vavdd1) i(vavdd2) i(vavdd3) i(vavdd4) i(vavdd5) i(vavdd6) i(vavdd7)
+ i(vavdd8) i(vavdd9) i(vavdd10) i(vavdd11) i(vavdd12) i(vavdd13) i(vavdd14) i(vavdd15)
+ v(x3.cmp_supply) v(x3.decision) v(x11.decision)
tran 2n 12u

* AVDD current of each copy over the last 8 us, whole clock periods
let worst_na = 0
let k = 0
while k < 16
  let average = 1
  meas tran average avg i(vavdd$&k) from=4u to=12u
  let current_na = -average*1e9
  echo "current_na_$&k = $&current_na"
  let worst_na = max(worst_na, current_na)
  let k = k + 1
end
meas tran first_average avg i(vavdd0) from=4u to=12u
let rise_na = worst_na + first_average*1e9
echo "worst_na = $&worst_na"
echo "rise_na = $&rise_na"

* the rail barely moves over the run, so each copy stays at its level
meas tran rail_start find v(x3.cmp_supply) at=4u
meas tran rail_end find v(x3.cmp_supply) at=12u
let rail_drift_mv = (rail_start - rail_end)*1e3
echo "rail_drift_mv = $&rail_drift_mv"
* decision at a half rail, latch holding 1 and 0
meas tran decision_one max v(x3.decision) from=4u to=12u
meas tran decision_zero max v(x11.decision) from=4u to=12u
let decision_mv = max(decision_one, decision_zero)*1e3
echo "decision_mv = $&decision_mv"
rusage all
.endc
.end
