boot_switch: on-resistance, settling, hold leakage, energy, cold start, pedestal, stress, top-plate capacitance
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* One copy of the switch for each case, all in one transient
vavdd avdd 0 {vdd}
vlogic logic 0 {vdd}
vavdd_energy avdd_energy 0 {vdd}

* sample: track from 0.5 to 2.5 us
vsample sample_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 2.5u {vdd} 2.501u 0)
rsample sample_source sample_logic 100

.param rsource = 1k

* on-resistance: 10 uA into out at 1.5 us, Ron = change of v(out) - v(in) / 10 uA
.param ron_step = 10u

* cold start: boost capacitor empty, out from 0.2 V to an input of 1.6 V
.ic v(xcold.xswitch.boost_top)=0 v(xcold.xswitch.boost_bottom)=0 v(xcold.xswitch.gate)=0 v(xcold.xswitch.pgate)=0 v(out_cold)=0.2

* settling: 1.2 V steps up at 0.7 us and down at 1.6 us
vin_settle source_settle 0 pwl(0 0.3 0.7u 0.3 0.701u 1.5 1.6u 1.5 1.601u 0.3)

* hold leakage: tracked level, then the input moves at 2.6 us
vin_hold1 source_hold1 0 pwl(0 0.21 2.6u 0.21 2.601u 1.59)
vin_hold2 source_hold2 0 pwl(0 1.59 2.6u 1.59 2.601u 0.21)
vin_hold3 source_hold3 0 1.59
vin_hold4 source_hold4 0 0.21

vin_ron1 source_ron1 0 0.2
vin_ron2 source_ron2 0 0.6
vin_ron3 source_ron3 0 1.0
vin_ron4 source_ron4 0 1.4
vin_ron5 source_ron5 0 1.6
vin_cold source_cold 0 1.6
vin_energy source_energy 0 0.9

* The load is one kit MIM of 17.6 pF at nominal (15.6 to 19.7 pF over the cap corners,
* a little under the array's 15.0 to 20.6 pF), the array's extracted 9.7 fF to fixed
* nodes with the 2.4 fF route, and the comparator input.
.subckt case source in out sample_logic supply logic vss rs={rsource}
rsource source in {rs}
xbuffer sample_logic vss vss logic logic sample sky130_fd_sc_hd__buf_2
xswitch in out sample supply vss boot_switch
xload out vss sky130_fd_pr__cap_mim_m3_1 w=93.7 l=93.7  $ top plate
cwire out vss 12f
ccomparator out vss 6f
.ends case

xsettle source_settle in_settle out_settle sample_logic avdd logic 0 case
xhold1 source_hold1 in_hold1 out_hold1 sample_logic avdd logic 0 case
xhold2 source_hold2 in_hold2 out_hold2 sample_logic avdd logic 0 case
xhold3 source_hold3 in_hold3 out_hold3 sample_logic avdd logic 0 case
xhold4 source_hold4 in_hold4 out_hold4 sample_logic avdd logic 0 case
xron1 source_ron1 in_ron1 out_ron1 sample_logic avdd logic 0 case
xron2 source_ron2 in_ron2 out_ron2 sample_logic avdd logic 0 case
xron3 source_ron3 in_ron3 out_ron3 sample_logic avdd logic 0 case
xron4 source_ron4 in_ron4 out_ron4 sample_logic avdd logic 0 case
xron5 source_ron5 in_ron5 out_ron5 sample_logic avdd logic 0 case
xcold source_cold in_cold out_cold sample_logic avdd logic 0 case
xenergy source_energy in_energy out_energy sample_logic avdd_energy logic 0 case

* stress: full-scale steps (VCM +/- 0.6 V) while tracking, and the first track after a jump
* in hold, with the top plate still at the old level when the switch closes. The ideal
* sources drive the pins of the 0 ohm cases directly, the lowest source impedance allowed.
* Track from 0.5 to 2.5 us and from 4 to 5 us; steps at 1 and 1.7 us, the jump at 3 us.
.param low = {vdd/2 - 0.6}
.param high = {vdd/2 + 0.6}
vsample_stress sample_stress_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 2.5u {vdd} 2.501u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0)
rsample_stress sample_stress_source sample_stress_logic 100
vstepup0 in_stepup0 0 pwl(0 {low} 1u {low} 1.001u {high} 1.7u {high} 1.701u {low} 3u {low} 3.001u {high})
vstepdown0 in_stepdown0 0 pwl(0 {high} 1u {high} 1.001u {low} 1.7u {low} 1.701u {high} 3u {high} 3.001u {low})

.subckt stiff in out sample_logic supply logic vss
xbuffer sample_logic vss vss logic logic sample sky130_fd_sc_hd__buf_2
xswitch in out sample supply vss boot_switch
xload out vss sky130_fd_pr__cap_mim_m3_1 w=93.7 l=93.7  $ top plate
cwire out vss 12f
ccomparator out vss 6f
.ends stiff

xstepup0 in_stepup0 out_stepup0 sample_stress_logic avdd logic 0 stiff
xstepdown0 in_stepdown0 out_stepdown0 sample_stress_logic avdd logic 0 stiff
xstepup100 in_stepup0 in_stepup100 out_stepup100 sample_stress_logic avdd logic 0 case rs=100
xstepdown100 in_stepdown0 in_stepdown100 out_stepdown100 sample_stress_logic avdd logic 0 case rs=100

* pedestal: one buf_1 from the logic's 0.5 ns edge drives both switches, as in the macro
vsample_edge sample_edge_source 0 pwl(0 0 0.5u 0 0.5005u {vdd} 2.5u {vdd} 2.5005u 0)
rsample_edge sample_edge_source sample_edge 100
vin_pedestal1 source_pedestal1 0 0.39
vin_pedestal2 source_pedestal2 0 0.99
vin_pedestal3 source_pedestal3 0 1.59

.subckt pedestal source_p source_n out_p out_n sample_logic supply logic vss
rsource_p source_p in_p {rsource}
rsource_n source_n in_n {rsource}
xbuffer sample_logic vss vss logic logic sample sky130_fd_sc_hd__buf_1
xswitch_p in_p out_p sample supply vss boot_switch
xswitch_n in_n out_n sample supply vss boot_switch
xload_p out_p vss sky130_fd_pr__cap_mim_m3_1 w=93.7 l=93.7  $ top plate
xload_n out_n vss sky130_fd_pr__cap_mim_m3_1 w=93.7 l=93.7  $ top plate
cwire_p out_p vss 12f
cwire_n out_n vss 12f
ccomparator_p out_p vss 6f
ccomparator_n out_n vss 6f
.ends pedestal

xpedestal_outer source_pedestal1 source_pedestal3 out_pedestal1 out_pedestal3 sample_edge avdd logic 0 pedestal
xpedestal_middle source_pedestal2 source_pedestal2 out_pedestal2 out_pedestal_spare sample_edge avdd logic 0 pedestal

* top-plate capacitance: a switch alone in hold, its top plate biased through 1 Gohm, at the
* 0.47 V (the level of the junction estimate) and at mid-rail; AC current in, C = imag(I / V) / (2 pi f)
.param top_low = 0.47
vcap_sample cap_sample 0 0
vcap_in cap_in 0 {vdd/2}
vcap_low cap_low_bias 0 {top_low}
vcap_mid cap_mid_bias 0 {vdd/2}
xcap_low cap_in cap_low cap_sample avdd 0 boot_switch
xcap_mid cap_in cap_mid cap_sample avdd 0 boot_switch
rcap_low cap_low_bias cap_low 1g
rcap_mid cap_mid_bias cap_mid 1g
icap_low 0 cap_low dc 0 ac 1
icap_mid 0 cap_mid dc 0 ac 1

iron1 0 out_ron1 pwl(0 0 1.5u 0 1.501u {ron_step} 2.46u {ron_step} 2.461u 0)
iron2 0 out_ron2 pwl(0 0 1.5u 0 1.501u {ron_step} 2.46u {ron_step} 2.461u 0)
iron3 0 out_ron3 pwl(0 0 1.5u 0 1.501u {ron_step} 2.46u {ron_step} 2.461u 0)
iron4 0 out_ron4 pwl(0 0 1.5u 0 1.501u {ron_step} 2.46u {ron_step} 2.461u 0)
iron5 0 out_ron5 pwl(0 0 1.5u 0 1.501u {ron_step} 2.46u {ron_step} 2.461u 0)

.tran 1n 14u
.options method=gear maxstep=5n

.control
run

* on-resistance, worst over the input range
let ron_ohm = 0
foreach index 1 2 3 4 5
  let before = 1e9
  let after = 1e9
  let across = v(out_ron{$index}) - v(in_ron{$index})
  meas tran before find across at=1.45u
  meas tran after find across at=2.45u
  let ron = (after - before) / 10e-6
  echo ron_{$index} = $&ron
  if ron > ron_ohm
    let ron_ohm = ron
  end
end
echo ron_ohm = $&ron_ohm

* settling: last time in each step window that out is more than 0.1 mV from the source
let away = abs(v(out_settle) - v(source_settle)) gt 1e-4
let rising = (time ge 0.701e-6) * (time le 1.6e-6)
let falling = (time ge 1.601e-6) * (time le 2.5e-6)
let rise_ns = (vecmax(away * rising * time) - 0.701e-6) * 1e9
let fall_ns = (vecmax(away * falling * time) - 1.601e-6) * 1e9
let settle_ns = max(rise_ns, fall_ns)
echo settle_rise_ns = $&rise_ns
echo settle_fall_ns = $&fall_ns
echo settle_ns = $&settle_ns

* hold drift over 11 us, from 3 us
let hold_leak_uv = 0
foreach index 1 2 3 4
  let start = 1e9
  let drift_end = 1e9
  meas tran start find v(out_hold{$index}) at=3u
  let moved = (v(out_hold{$index}) - start) * 1e6
  meas tran drift_end find moved at=14u
  let drift = abs(drift_end)
  echo hold_drift_{$index} = $&drift
  if drift > hold_leak_uv
    let hold_leak_uv = drift
  end
end
echo hold_leak_uv = $&hold_leak_uv

let supply = v(avdd)[0]

* energy of one sample from the cell's avdd, 0.4 to 4.5 us
meas tran charge integ i(vavdd_energy) from=0.4u to=4.5u
let energy_fj = -charge * supply * 1e15
echo energy_fj = $&energy_fj
meas tran hold_current avg i(vavdd_energy) from=10u to=14u
let pd_leak_na = -hold_current * 1e9
echo pd_leak_na = $&pd_leak_na

* cold start: error at the end of the first track
let across = v(out_cold) - v(in_cold)
meas tran cold_error find across at=2.49u
let cold_start_error_mv = abs(cold_error) * 1e3
echo cold_start_error_mv = $&cold_start_error_mv

* pedestal: step of the held top plate at the hold edge, 2.5 us
let pedestal_low = 1e9
let pedestal_high = -1e9
foreach index 1 2 3
  let before = 1e9
  let after = -1e9
  meas tran before find v(out_pedestal{$index}) at=2.49u
  meas tran after find v(out_pedestal{$index}) at=2.7u
  let pedestal = (after - before) * 1e3
  echo pedestal_mv_{$index} = $&pedestal
  if pedestal < pedestal_low
    let pedestal_low = pedestal
  end
  if pedestal > pedestal_high
    let pedestal_high = pedestal
  end
end
let pedestal_spread_mv = pedestal_high - pedestal_low
echo pedestal_spread_mv = $&pedestal_spread_mv

* terminal voltages of every switch, named CASE__NET, for benches/switch_stress.py, which
* takes every terminal pair of every device of the cell; a net left out here fails it
set inner = ( switch_in gate boost_top boost_bottom hold_late feed sample_bar pgate hold_late_bar sample_late late_mid )
set cases = ( settle hold1 hold2 hold3 hold4 ron1 ron2 ron3 ron4 ron5 cold stepup0 stepdown0 stepup100 stepdown100 )
foreach case $cases
  let {$case}__in = v(in_{$case})
  let {$case}__out = v(out_{$case})
  let {$case}__sample = v(x{$case}.sample)
  let {$case}__avdd = v(avdd)
  foreach net $inner
    let {$case}__{$net} = v(x{$case}.xswitch.{$net})
  end
end
let energy__in = v(in_energy)
let energy__out = v(out_energy)
let energy__sample = v(xenergy.sample)
let energy__avdd = v(avdd_energy)
foreach net $inner
  let energy__{$net} = v(xenergy.xswitch.{$net})
end
let pedestal1__in = v(xpedestal_outer.in_p)
let pedestal1__out = v(out_pedestal1)
let pedestal3__in = v(xpedestal_outer.in_n)
let pedestal3__out = v(out_pedestal3)
foreach case pedestal1 pedestal3
  let {$case}__sample = v(xpedestal_outer.sample)
  let {$case}__avdd = v(avdd)
end
foreach net $inner
  let pedestal1__{$net} = v(xpedestal_outer.xswitch_p.{$net})
  let pedestal3__{$net} = v(xpedestal_outer.xswitch_n.{$net})
end
let pedestal2__in = v(xpedestal_middle.in_p)
let pedestal2__out = v(out_pedestal2)
let pedestal4__in = v(xpedestal_middle.in_n)
let pedestal4__out = v(out_pedestal_spare)
foreach case pedestal2 pedestal4
  let {$case}__sample = v(xpedestal_middle.sample)
  let {$case}__avdd = v(avdd)
end
foreach net $inner
  let pedestal2__{$net} = v(xpedestal_middle.xswitch_p.{$net})
  let pedestal4__{$net} = v(xpedestal_middle.xswitch_n.{$net})
end
set stress_vectors = ( )
foreach case $cases energy pedestal1 pedestal2 pedestal3 pedestal4
  let {$case}__vss = 0 * time
  foreach net in out sample avdd vss $inner
    set stress_vectors = ( $stress_vectors {$case}__{$net} )
  end
end
write boot_stress.raw $stress_vectors

* top-plate capacitance in hold, after the transient's figures: ac changes the current plot
ac lin 1 1meg 1meg
let top_plate_ff = imag(1 / v(cap_low)) / (2 * pi * 1e6) * 1e15
let top_plate_mid_ff = imag(1 / v(cap_mid)) / (2 * pi * 1e6) * 1e15
echo top_plate_ff = $&top_plate_ff
echo top_plate_mid_ff = $&top_plate_mid_ff
rusage all
.endc
.end
