NEVE-SAR divider and power-down bench

* PD falls at 5 us; the control section's windows assume these times
.param t0 = 5u
.param fast_end = {t0 + 2u}

* supplies, each block fed through its own current sense
Vsupply avdd 0 {vdd}
Vpower_feed avdd power_avdd 0
Vdivider_feed avdd divider_avdd 0

* PD and vcm_fast as from kit buffers
* The DC values set the operating point of the noise run (blocks on). The
* transient starts from the PWL values at t = 0, in power-down.
Vpd pd_source 0 dc 0 ac 1 pwl(0 {vdd} {t0} {vdd} {t0 + 1n} 0)
Rpd pd_source pd 1k
Vfast fast_source 0 dc 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd} {fast_end} {vdd} {fast_end + 1n} 0)
Rfast fast_source vcm_fast 1k

* blocks
Xpower pd div_top_pd div_bottom cmp_supply vcm power_avdd 0 power_down
Vtop_sense div_top_pd div_top 0
Xdivider vcm vcm_fast div_top div_bottom divider_avdd 0 vcm_divider

* VCM pin and wiring, sensed by an ideal probe
Cpin vcm 0 2p

* comparator stand-in
* 0.4 pC a decision (40 uA for 10 ns) on every falling clock edge after wake-up,
* the worst charge of the double-tail comparator. The 10 Mohm resistor stands in
* for the unpowered comparator in power-down. It keeps cmp_supply near ground, so
* the header leaks across the full supply.
Vcmp_sense cmp_supply cmp_load 0
Icmp cmp_load 0 dc 0 pulse(0 40u {t0 + 250n} 1n 1n 9n 500n)
Rcmp_leak cmp_load 0 10meg

.control
* VCM noise with the blocks on
* The kit's res_xhigh_po body is a voltage-dependent behavioural resistor, which
* ngspice treats as noiseless. This density holds only the MOSFET noise.
op
let op_vcm = v(vcm)
echo "vcm_op_v = $&op_vcm"
noise v(vcm) vpd dec 10 10 10meg
setplot noise1
let density = onoise_spectrum[10] * 1e9
let density_frequency = frequency[10]
if abs(density_frequency - 100) gt 1
  echo "noise frequency index is off"
  quit 1
end
echo "vcm_noise_nv_rthz = $&density"

* wake-up transient
save v(vcm) v(xdivider.window) v(avdd) v(cmp_supply) v(div_top) v(div_bottom) v(xdivider.center)
+ v(xdivider.top1) v(xdivider.top2) v(xdivider.top3)
+ v(xdivider.top4) v(xdivider.top5) v(xdivider.top6)
+ v(xdivider.bottom1) v(xdivider.bottom2) v(xdivider.bottom3)
+ v(xdivider.bottom4) v(xdivider.bottom5) v(xdivider.bottom6)
+ i(vpower_feed) i(vdivider_feed) i(vtop_sense) i(vcmp_sense)
tran 2n 110u 0 50n

* false operating point check
let node_max = vecmax(abs(v(div_top)))
let node_max = max(node_max, vecmax(abs(v(div_bottom))))
let node_max = max(node_max, vecmax(abs(v(vcm))))
let node_max = max(node_max, vecmax(abs(v(xdivider.center))))
let node_max = max(node_max, vecmax(abs(v(xdivider.top1))))
let node_max = max(node_max, vecmax(abs(v(xdivider.top2))))
let node_max = max(node_max, vecmax(abs(v(xdivider.top3))))
let node_max = max(node_max, vecmax(abs(v(xdivider.top4))))
let node_max = max(node_max, vecmax(abs(v(xdivider.top5))))
let node_max = max(node_max, vecmax(abs(v(xdivider.top6))))
let node_max = max(node_max, vecmax(abs(v(xdivider.bottom1))))
let node_max = max(node_max, vecmax(abs(v(xdivider.bottom2))))
let node_max = max(node_max, vecmax(abs(v(xdivider.bottom3))))
let node_max = max(node_max, vecmax(abs(v(xdivider.bottom4))))
let node_max = max(node_max, vecmax(abs(v(xdivider.bottom5))))
let node_max = max(node_max, vecmax(abs(v(xdivider.bottom6))))
echo "divider_max_node_v = $&node_max"

* VCM clamp in power-down
meas tran vcm_power_down max v(vcm) from=1u to=4.9u
let vcm_power_down_mv = vcm_power_down * 1e3
echo "vcm_power_down_mv = $&vcm_power_down_mv"

* settling against the last point of the run
let last = length(time) - 1
let vcm_final = v(vcm)[last]
let outside = abs(v(vcm) - vcm_final) gt 1e-3
let settle_us = (vecmax(time * outside) - 5e-6) * 1e6
let settle_us = max(settle_us, 0)
echo "vcm_settle_us = $&settle_us"
let error_mv = (vcm_final - v(avdd)[last] / 2) * 1e3
echo "vcm_error_mv = $&error_mv"

* run length check, drift over the last 10 us
meas tran vcm_at_100us find v(vcm) at=100u
let drift_uv = (vcm_final - vcm_at_100us) * 1e6
echo "vcm_drift_uv = $&drift_uv"

* precharge level and the step when vcm_fast falls
meas tran vcm_precharged find v(vcm) at=6.99u
meas tran vcm_released find v(vcm) at=7.2u
let precharge_error_mv = (vcm_precharged - vcm_final) * 1e3
let release_step_mv = (vcm_released - vcm_precharged) * 1e3
echo "vcm_precharge_error_mv = $&precharge_error_mv"
echo "vcm_release_step_mv = $&release_step_mv"

* reconnect of the isolation switch and the largest error after the precharge
let half = v(avdd)[0] / 2
meas tran reconnect when v(xdivider.window)=$&half fall=1 from=7u
let reconnect_us = (reconnect - 7e-6) * 1e6
echo "vcm_reconnect_us = $&reconnect_us"
let after_precharge = time ge 7e-6
let after_error_mv = vecmax(abs(v(vcm) - vcm_final) * after_precharge) * 1e3
echo "vcm_after_precharge_mv = $&after_error_mv"

* divider current, settled
meas tran divider_string avg i(vtop_sense) from=106u to=110u
meas tran divider_own avg i(vdivider_feed) from=106u to=110u
let divider_na = (divider_string + divider_own) * 1e9
echo "divider_na = $&divider_na"

* power-down current of both blocks
meas tran leak_power avg i(vpower_feed) from=1u to=4.9u
meas tran leak_divider avg i(vdivider_feed) from=1u to=4.9u
meas tran leak_comparator avg i(vcmp_sense) from=1u to=4.9u
let pd_leak_na = (leak_power + leak_divider) * 1e9
let pd_leak_comparator_na = leak_comparator * 1e9
let pd_leak_divider_na = pd_leak_na - pd_leak_comparator_na
echo "pd_leak_na = $&pd_leak_na"
echo "pd_leak_comparator_na = $&pd_leak_comparator_na"
echo "pd_leak_divider_na = $&pd_leak_divider_na"

* comparator supply droop, from 1 us after wake-up
meas tran supply_min min v(cmp_supply) from=6u to=110u
let cmp_droop_mv = (v(avdd)[last] - supply_min) * 1e3
echo "cmp_droop_mv = $&cmp_droop_mv"
rusage all
.endc

.end
