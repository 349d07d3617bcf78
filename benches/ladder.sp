matramp ladder: taps, window ratio, vg filter, cref settling

.options num_threads=1
.param tsel_up=10u tsel_down=20u tstep=30u tend=40u

* supplies and stimuli
vdd vdd 0 {vdd}
vref vref_src 0 pwl(0 {vref} {tstep} {vref} {tstep+2n} {vref*1.01}) ac 1
rref vref_src vref 1k
vtsel tapsel_src 0 pwl(0 0 {tsel_up} 0 {tsel_up+2n} {vdd} {tsel_down} {vdd} {tsel_down+2n} 0)
rtsel tapsel_src tapsel 1k

xdut vref tapsel cref vg vdd 0 matramp_ladder

* neighbours: integrator held in reset on vg, comparator on cref with its clock gated off
.include spice/matramp_integrator.spice
iref 0 ibias_src {ibias}
rbias ibias_src ibias 1k
xbias ibias nbias ncas pbias vdd 0 matramp_bias
vhigh high_src 0 {vdd}
rhigh high_src high 1k
rlow low 0 1k
xintegrator out vg nbias ncas pbias high low low low low low high high vdd 0 matramp_integrator
cload out 0 2p
vclk clk_src 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clk_src clk 1k
xcomparator out cref clk low q vdd 0 matramp_comparator

* a second ladder alone, for the noise of its own filter
vref2 vref2_src 0 {vref} ac 1
rref2 vref2_src vref2 1k
xalone vref2 low cref2 vg2 vdd 0 matramp_ladder

.tran 5n {tend}
.csparam t_up={tsel_up}
.csparam t_down={tsel_down}
.csparam t_step={tstep}
.csparam t_end={tend}
.save v(vref) v(cref) v(vg) i(vref)

.control
* vg noise, with the neighbours and of a ladder alone, first: the operating point of the noise run fails after the transient,
* and a .save list leaves the noise run without data
save all
noise v(vg) vref dec 20 1k 10g
setplot noise2
let vg_noise_uv = 1e6 * onoise_total
echo vg_noise_uv = $&vg_noise_uv
noise v(vg2) vref2 dec 20 1k 10g
setplot noise4
let vg_filter_noise_uv = 1e6 * onoise_total
echo vg_filter_noise_uv = $&vg_filter_noise_uv
setplot const
save v(vref) v(cref) v(vg) i(vref)
tran 5n $&t_end

* dc levels before the first tap change
meas tran cref_low find v(cref) at=9.9u
meas tran vref_pin find v(vref) at=9.9u
meas tran vg_level find v(vg) at=9.9u
meas tran cref_high find v(cref) at=19.9u
meas tran iref find i(vref) at=9.9u
let window = cref_high - cref_low
let window_nom = 0.70 * vref_pin / 1.2
let window_err_pct = 100 * (window - window_nom) / window_nom
let cref_low_err_mv = 1000 * (cref_low - 0.45 * vref_pin / 1.2)
let cref_high_err_mv = 1000 * (cref_high - 1.15 * vref_pin / 1.2)
let vg_err_mv = 1000 * (vg_level - 0.40 * vref_pin / 1.2)
let vref_ua = -1e6 * iref
echo cref_low_v = $&cref_low
echo cref_high_v = $&cref_high
echo cref_low_err_mv = $&cref_low_err_mv
echo cref_high_err_mv = $&cref_high_err_mv
echo window_err_pct = $&window_err_pct
echo vg_v = $&vg_level
echo vg_err_mv = $&vg_err_mv
echo vref_ua = $&vref_ua

* cref settling to 0.1 mV after each tap change
let thr_up = cref_high - 1e-4
let thr_down = cref_low + 1e-4
meas tran t_settle_up when v(cref)=$&thr_up cross=last from=$&t_up to=19.9u
meas tran t_settle_down when v(cref)=$&thr_down cross=last from=$&t_down to=29.9u
let settle_up_us = 1e6 * (t_settle_up - t_up)
let settle_down_us = 1e6 * (t_settle_down - t_down)
echo cref_settle_up_us = $&settle_up_us
echo cref_settle_down_us = $&settle_down_us

* vg disturbance when cref returns from tap 23 to tap 9
meas tran vg_before find v(vg) at=$&t_down
meas tran vg_max max v(vg) from=$&t_down to=29.9u
meas tran vg_min min v(vg) from=$&t_down to=29.9u
let vg_kick_uv = 1e6 * max(abs(vg_max - vg_before), abs(vg_min - vg_before))
echo vg_kick_uv = $&vg_kick_uv

* vg time constant from a 1 % step of vref
meas tran vg0 find v(vg) at=$&t_step
meas tran vg1 find v(vg) at=39.9u
let vg63 = vg0 + 0.632 * (vg1 - vg0)
meas tran t63 when v(vg)=$&vg63 rise=1 from=$&t_step
let vg_tau_us = 1e6 * (t63 - t_step)
echo vg_tau_us = $&vg_tau_us

.endc
.end
