NEVE-SAR front end: comparator offset by a binary search, and the sampling pedestal mismatch
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* One firing a run: the clock falls at 250 ns and decision is read at 480 ns. The search
* keeps the sample's mismatch across runs, so it finds this draw's switching point.
.param vcm={vdd/2}
.csparam vdd_c={vdd}

xdut inp inn clk comp_en 0 decision avdd avdd 0 comparator

* switched supply as the power-down header leaves it
vsup vsup 0 {vdd}
rsup vsup avdd 1k
csup avdd 0 1p

vclk clk_src 0 pulse({vdd} 0 250n 1n 1n 249n 500n)
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src comp_en 1k

* top plates at the common mode, through 1 kohm onto 15 pF
vcm cm 0 {vcm}
vdiff sp cm dc 0
rinp sp inp 1k
rinn cm inn 1k
ctop_p inp 0 15p
ctop_n inn 0 15p
cload decision 0 5f

.ic v(xdut.q)=0 v(xdut.q_b)={vdd}

* sampling switch pair, both inputs at the common mode, one kit buffer on sample as in
* the macro; each top plate is one kit MIM of 17.6 pF with the array's 9.7 fF to fixed
* nodes, the 2.4 fF route and the comparator input
vlogic logic 0 {vdd}
vsample sample_source 0 pwl(0 0 0.5u 0 0.5005u {vdd} 2.5u {vdd} 2.5005u 0)
rsample sample_source sample_logic 100
xbuffer sample_logic 0 0 logic logic sample sky130_fd_sc_hd__buf_1
rsource_p cm pin_p 1k
rsource_n cm pin_n 1k
xswitch_p pin_p top_p sample vsup 0 boot_switch
xswitch_n pin_n top_n sample vsup 0 boot_switch
xload_p top_p 0 sky130_fd_pr__cap_mim_m3_1 w=93.7 l=93.7
xload_n top_n 0 sky130_fd_pr__cap_mim_m3_1 w=93.7 l=93.7
cwire_p top_p 0 12f
cwire_n top_n 0 12f
ccomparator_p top_p 0 6f
ccomparator_n top_n 0 6f

.control
* held difference of the pair with equal inputs; the comparator sees it as input
save v(top_p) v(top_n)
tran 1n 3u
let difference = v(top_p) - v(top_n)
meas tran held find difference at=2.9u
set pedestal = "$&held"

* Each tran makes a new plot, so the search state lives in control variables.
save v(decision)
set half = $&vdd_c
set low = -60e-3
set high = 60e-3

* ends of the range must give opposite decisions
alter vdiff dc = -60e-3
tran 0.2n 500n
meas tran level find v(decision) at=480n
let low_decision = level gt $half/2
set low_decision = "$&low_decision"
alter vdiff dc = 60e-3
tran 0.2n 500n
meas tran level find v(decision) at=480n
let high_decision = level gt $half/2
if ($low_decision ne 0) or (high_decision ne 1)
  echo "offset beyond +/-60 mV or comparator not deciding"
  quit 1
end

* 16 halvings of 120 mV leave 2 uV
repeat 16
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vdiff dc = $middle
  tran 0.2n 500n
  let level = -1
  meas tran level find v(decision) at=480n
  if level lt -0.5
    echo "decision not read"
    quit 1
  end
  if level gt $half/2
    set high = $middle
  else
    set low = $middle
  end
end
let offset_mv = ($low + $high)/2*1e3
let abs_mv = abs(offset_mv)
let pedestal_mv = $pedestal*1e3
let front_end_mv = offset_mv - pedestal_mv
let front_end_abs_mv = abs(front_end_mv)
echo "offset_mv = $&offset_mv"
echo "abs_mv = $&abs_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "front_end_mv = $&front_end_mv"
echo "front_end_abs_mv = $&front_end_abs_mv"
rusage all
.endc
.end
