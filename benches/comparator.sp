* NEVE-SAR comparator: decision time, energy, wrong decisions and idle current
*
* One clock cycle per case: the inputs move 5 ns after each rising CLK edge, as the CDAC does,
* the comparator fires on the falling edge at 250 ns + k * 500 ns, and the decision is read
* 245 ns later (just before the logic registers it) and again 495 ns later (held through reset).
* Expected decisions alternate, so a comparator that fails to fire is caught as well.
*
*   k      inp, inn                     expected
*   0..5   +/-0.25 LSB at 0.81, AVDD/2, 0.99 V    1 0 1 0 1 0
*   6, 7   +/-600 mV at AVDD/2                     1 0
*   8      +0.25 LSB at AVDD/2 after -600 mV       1
*   9      0.21, 1.59                              0
*   10     +0.25 LSB at 0.81 after 9               1
*   11..14 0.99/1.59, 1.59/0.99, 0.21/0.81, 0.81/0.21   0 1 0 1
*   15     -0.25 LSB at 0.99 after +600 mV          0
*   16     1.59, 0.21                              1
*   17     -0.25 LSB at AVDD/2 after +1.38 V       0
*   18..23 comp_en low, inputs at 1.59, 0.21: must not fire (decision stays 0)
*   24, 25 +0.25 LSB at 0.81, -0.25 LSB at 0.99 after idle   1 0

.param q=0.585m
.param vh={vdd/2}
.csparam vdd_c={vdd}

xdut inp inn clk comp_en 0 decision avdd avdd 0 comparator

* switched supply as the power-down header leaves it
vsup vsup 0 {vdd}
rsup vsup avdd 1k
csup avdd 0 1p

* clock and enable through kit-buffer-like source resistance
vclk clk_src 0 pulse({vdd} 0 250n 1n 1n 249n 500n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 {vdd} 9002n {vdd} 9003n 0 12002n 0 12003n {vdd})
ren en_src comp_en 1k

* top plates: source through 1 kohm onto 15 pF
vinp sp 0 pwl(0 {0.81+q/2}
+ 505n {0.81+q/2} 507n {0.81-q/2}
+ 1005n {0.81-q/2} 1007n {vh+q/2}
+ 1505n {vh+q/2} 1507n {vh-q/2}
+ 2005n {vh-q/2} 2007n {0.99+q/2}
+ 2505n {0.99+q/2} 2507n {0.99-q/2}
+ 3005n {0.99-q/2} 3007n {vh+0.3}
+ 3505n {vh+0.3} 3507n {vh-0.3}
+ 4005n {vh-0.3} 4007n {vh+q/2}
+ 4505n {vh+q/2} 4507n 0.21
+ 5005n 0.21 5007n {0.81+q/2}
+ 5505n {0.81+q/2} 5507n 0.99
+ 6005n 0.99 6007n 1.59
+ 6505n 1.59 6507n 0.21
+ 7005n 0.21 7007n 0.81
+ 7505n 0.81 7507n {0.99-q/2}
+ 8005n {0.99-q/2} 8007n 1.59
+ 8505n 1.59 8507n {vh-q/2}
+ 9005n {vh-q/2} 9007n 1.59
+ 12005n 1.59 12007n {0.81+q/2}
+ 12505n {0.81+q/2} 12507n {0.99-q/2})
vinn sn 0 pwl(0 {0.81-q/2}
+ 505n {0.81-q/2} 507n {0.81+q/2}
+ 1005n {0.81+q/2} 1007n {vh-q/2}
+ 1505n {vh-q/2} 1507n {vh+q/2}
+ 2005n {vh+q/2} 2007n {0.99-q/2}
+ 2505n {0.99-q/2} 2507n {0.99+q/2}
+ 3005n {0.99+q/2} 3007n {vh-0.3}
+ 3505n {vh-0.3} 3507n {vh+0.3}
+ 4005n {vh+0.3} 4007n {vh-q/2}
+ 4505n {vh-q/2} 4507n 1.59
+ 5005n 1.59 5007n {0.81-q/2}
+ 5505n {0.81-q/2} 5507n 1.59
+ 6005n 1.59 6007n 0.99
+ 6505n 0.99 6507n 0.81
+ 7005n 0.81 7007n 0.21
+ 7505n 0.21 7507n {0.99+q/2}
+ 8005n {0.99+q/2} 8007n 0.21
+ 8505n 0.21 8507n {vh+q/2}
+ 9005n {vh+q/2} 9007n 0.21
+ 12005n 0.21 12007n {0.81-q/2}
+ 12505n {0.81-q/2} 12507n {0.99+q/2})
rinp sp inp 1k
rinn sn inn 1k
ctop_p inp 0 15p
ctop_n inn 0 15p

* logic input plus wiring
cload decision 0 5f

.ic v(xdut.q)=0 v(xdut.q_b)={vdd}

.control
save v(clk) v(decision) v(inp) v(inn) v(sp) v(sn) i(vsup)
tran 0.2n 13.3u
let half = vdd_c/2

* decisions against the expected ones
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 0 0 0 0 1 0
let wrong = 0
let k = 0
while k < 26
  let t_read = 495e-9 + 500e-9*k
  let t_hold = 745e-9 + 500e-9*k
  meas tran level_read find v(decision) at=$&t_read
  meas tran level_hold find v(decision) at=$&t_hold
  let missed = ((level_read gt half) ne expected[k]) + ((level_hold gt half) ne expected[k])
  let wrong = wrong + (missed gt 0)
  let k = k + 1
end

* decision time, every 0.25 LSB case, then every large case
* A missing edge leaves the 1 s placeholder, since a failed meas keeps the old value.
compose small values 0 1 2 3 4 5 8 10 15 17 24 25
compose large values 6 7 9 11 12 13 14 16
let slowest = 0
let j = 0
while j < 12
  let t_start = 240e-9 + 500e-9*small[j]
  let delay = 1
  meas tran delay trig v(clk) val=$&half fall=1 td=$&t_start targ v(decision) val=$&half cross=1 td=$&t_start
  let slowest = slowest + (delay - slowest)*(delay gt slowest)
  let j = j + 1
end
let slowest_large = 0
let j = 0
while j < 8
  let t_start = 240e-9 + 500e-9*large[j]
  let delay = 1
  meas tran delay trig v(clk) val=$&half fall=1 td=$&t_start targ v(decision) val=$&half cross=1 td=$&t_start
  let slowest_large = slowest_large + (delay - slowest_large)*(delay gt slowest_large)
  let j = j + 1
end

* energy over the 18 enabled cycles
meas tran charge integ i(vsup) from=245n to=9245n
let energy = -charge/18*vdd_c

* idle: comp_en low, clk running, four whole periods
meas tran idle_current avg i(vsup) from=10u to=12u

* kickback onto the top plates while a 0.25 LSB case evaluates
let kick = abs((v(inp) - v(inn)) - (v(sp) - v(sn)))
meas tran kick_peak max kick from=1250n to=1500n

let decision_ns = slowest*1e9
let large_decision_ns = slowest_large*1e9
let energy_fj = energy*1e15
let wrong_decisions = wrong
let idle_na = -idle_current*1e9
let kickback_uv = kick_peak*1e6
echo "decision_ns = $&decision_ns"
echo "large_decision_ns = $&large_decision_ns"
echo "energy_fj = $&energy_fj"
echo "wrong_decisions = $&wrong_decisions"
echo "idle_na = $&idle_na"
echo "kickback_uv = $&kickback_uv"
rusage all
.endc
.end
