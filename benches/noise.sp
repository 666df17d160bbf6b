* NEVE-SAR comparator input-referred noise, an estimate from .noise
*
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* figure is estimated from .noise of the first stage at its integration operating point:
*  1. A transient fires the comparator with +0.25 LSB at AVDD/2. The integration time T runs
*     from eval rising until the latch outputs together reach 10% of AVDD, when regeneration
*     takes over. The mean of fp and fn at T/2 is the mid-integration level.
*  2. The clock is held in evaluate and fp and fn are pinned at that level through 1e9 H
*     inductors, which set the DC point and are open at every frequency that counts. The
*     latch outputs are held low the same way, with 1 uF to ground, as they are while the
*     first stage integrates.
*  3. .noise gives the density referred to the differential input. Integrating over T weights
*     it with sinc^2(pi f T), whose integral is the equivalent bandwidth 1/(2T). Flicker noise
*     is kept down to 1 kHz.
* Left out: the sampled reset noise of fp and fn, the latch's own noise and the tail's
* current transient at the start of evaluation.

.param vcm={vdd/2}
.csparam vdd_c={vdd}
.options sparse
* Gear: with the extracted comparator, trapezoidal integration stalls in the first
* picosecond of the transient under ngspice's HSPICE compatibility mode.
.options method=gear

xdut inp inn clk comp_en 0 decision avdd avdd 0 comparator

vsup vsup 0 {vdd}
rsup vsup avdd 1k
csup avdd 0 1p

vclk clk_src 0 pulse({vdd} 0 20n 1n 1n 1u 2u)
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src comp_en 1k

vcm vcm 0 {vcm}
vdiff inp vcm dc 0.585m ac 1
vinn inn vcm 0
cload decision 0 5f

* DC pins for the .noise operating point
* They start at 1e6 H and AVDD, which leaves the transient untouched.
vbias_p bias_p 0 {vdd}
vbias_n bias_n 0 {vdd}
lbias_p xdut.fp bias_p 1e6
lbias_n xdut.fn bias_n 1e6
lhold_p xdut.outp 0 1e6
lhold_n xdut.outn 0 1e6
chold_p xdut.outp 0 1e-18
chold_n xdut.outn 0 1e-18

* AC current probes for the node capacitances; open in every other analysis
iprobe_fp 0 xdut.fp dc 0 ac 0
iprobe_fn 0 xdut.fn dc 0 ac 0
iprobe_outp 0 xdut.outp dc 0 ac 0
iprobe_outn 0 xdut.outn dc 0 ac 0

.ic v(xdut.q)=0 v(xdut.q_b)={vdd}

.control
* integration time
save v(xdut.eval) v(xdut.fp) v(xdut.fn) v(xdut.outp) v(xdut.outn)
tran 0.02n 400n
let half = vdd_c/2
let tenth = vdd_c/10
meas tran t_eval when v(xdut.eval)=$&half rise=1
let outputs = v(xdut.outp) + v(xdut.outn)
meas tran t_trip when outputs=$&tenth rise=1 td=$&t_eval
let t_int = t_trip - t_eval
let t_mid = t_eval + t_int/2
meas tran v_mid_p find v(xdut.fp) at=$&t_mid
meas tran v_mid_n find v(xdut.fn) at=$&t_mid
let v_mid = (v_mid_p + v_mid_n)/2
let f_eq = 1/(2*t_int)
let integration_ns = t_int*1e9
echo "integration_ns = $&integration_ns"
echo "mid_level_v = $&v_mid"
set t_int = "$&t_int"
set f_eq = "$&f_eq"
set v_mid = "$&v_mid"
set vdd_c = "$&vdd_c"

* evaluate state, fp and fn pinned at the mid-integration level
save all
alter @vclk[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter lbias_p 1e9
alter lbias_n 1e9
alter lhold_p 1e9
alter lhold_n 1e9
alter chold_p 1u
alter chold_n 1u
alter vbias_p dc = $v_mid
alter vbias_n dc = $v_mid

* transconductance of the pair from its drain currents, 1 mV apart
alter vdiff dc = 0.5m
op
let i_high = lbias_p#branch - lbias_n#branch
set i_high = "$&i_high"
alter vdiff dc = -0.5m
op
let i_low = lbias_p#branch - lbias_n#branch
let id_pair = abs(lbias_p#branch + lbias_n#branch)/2
let gm = abs($i_high - i_low)/1e-3
let gm_us = gm*1e6
let id_ua = id_pair*1e6
let gm_over_id = gm/id_pair
echo "gm_us = $&gm_us"
echo "id_ua = $&id_ua"
echo "gm_over_id = $&gm_over_id"
alter vdiff dc = 0

* input-referred density, weighted over the integration time
noise v(xdut.fp, xdut.fn) vdiff dec 20 1k 100G
setplot previous
let f = frequency
let x = pi*f*$t_int
let weighted = inoise_spectrum^2 * (sin(x)/x)^2
let n = length(f)
let step = f[1,n-1] - f[0,n-2]
let trapezoid = (weighted[1,n-1] + weighted[0,n-2])/2 * step
let input_uv_rms = sqrt(mean(trapezoid)*length(trapezoid))*1e6

echo "input_uv_rms = $&input_uv_rms"

* white estimate: rms density from f_eq/2 to 2 f_eq times sqrt(f_eq)
let band = (f[0,n-2] ge $f_eq/2) * (f[1,n-1] le 2*$f_eq)
let power = (inoise_spectrum[1,n-1]^2 + inoise_spectrum[0,n-2]^2)/2 * step * band
let density = sqrt(mean(power)/mean(step*band))
let density_nv = density*1e9
let white_uv_rms = density*sqrt($f_eq)*1e6
echo "density_nv = $&density_nv"
echo "white_uv_rms = $&white_uv_rms"

* input capacitance in reset, the load the comparator adds to a top plate
alter @vclk[pulse] = [ $vdd_c $vdd_c 0 1n 1n 1u 2u ]
alter lbias_p 1e6
alter lbias_n 1e6
alter lhold_p 1e6
alter lhold_n 1e6
alter chold_p 1e-18
alter chold_n 1e-18
alter vbias_p dc = $vdd_c
alter vbias_n dc = $vdd_c
ac lin 1 1e6 1e6
let cin_ff = imag(-i(vdiff))/(2*pi*1e6)*1e15
echo "cin_ff = $&cin_ff"

* Capacitance on fp, fn, outp and outn in reset, from 1 A injected into each in turn:
* C = imag(1/Z)/(2 pi f). The differences come from the vectors themselves, because an
* echoed figure keeps only six digits.
alter @vdiff[acmag] = 0
alter @iprobe_fp[acmag] = 1
ac lin 1 1e6 1e6
let fp_cap_ff = imag(1/v(xdut.fp))/(2*pi*1e6)*1e15
echo "fp_cap_ff = $&fp_cap_ff"
set fp_plot = $curplot
alter @iprobe_fp[acmag] = 0
alter @iprobe_fn[acmag] = 1
ac lin 1 1e6 1e6
let fn_cap_ff = imag(1/v(xdut.fn))/(2*pi*1e6)*1e15
echo "fn_cap_ff = $&fn_cap_ff"
let fp_less_fn_af = ({$fp_plot}.fp_cap_ff - fn_cap_ff)*1e3
echo "fp_less_fn_af = $&fp_less_fn_af"
alter @iprobe_fn[acmag] = 0
alter @iprobe_outp[acmag] = 1
ac lin 1 1e6 1e6
let outp_cap_ff = imag(1/v(xdut.outp))/(2*pi*1e6)*1e15
echo "outp_cap_ff = $&outp_cap_ff"
set outp_plot = $curplot
alter @iprobe_outp[acmag] = 0
alter @iprobe_outn[acmag] = 1
ac lin 1 1e6 1e6
let outn_cap_ff = imag(1/v(xdut.outn))/(2*pi*1e6)*1e15
echo "outn_cap_ff = $&outn_cap_ff"
let outp_less_outn_af = ({$outp_plot}.outp_cap_ff - outn_cap_ff)*1e3
echo "outp_less_outn_af = $&outp_less_outn_af"
rusage all
.endc
.end
