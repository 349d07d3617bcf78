matramp integrator loop gain by Tian's method: ramp, reset and follower loops
.options num_threads=1
.include benches/adc_sampler.sp

* supply, reference and bias
vdd vdd 0 {vdd}
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 1k
iref 0 src {ibias}
rref src ibias 1k
xbias ibias nbias ncas pbias vdd 0 matramp_bias
xladder vref tapsel cref vg vdd 0 matramp_ladder

* control inputs through their source resistance, trim at code 32
vtapsel tapselsrc 0 0
rtapsel tapselsrc tapsel 1k
vrst rstsrc 0 {closed*vdd}
rrst rstsrc rst 1k
vstop stopsrc 0 {stopped*vdd}
rstop stopsrc stop 1k
rtrim5 vdd trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* integrator from its leaf cells, with one probe between the op-amp and core
* and one between the follower's output and its inverting input
xsink sink nbias ncas trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 matramp_sink
xstop sink sum dump sense vg stop pbias vdd 0 matramp_stop_switch
xreset sum core dump rst vdd 0 matramp_reset_switch
xcap sum core matramp_cap
xsumcap sum 0 matramp_sum_cap
xopamp vg sum amp pbias vdd 0 matramp_opamp
vprobe core amp dc 0 ac 0
iprobe 0 core dc 0 ac 0
vfollower sense dump dc 0 ac 0
ifollower 0 sense dc 0 ac 0

* output network and the load on OUT: 2 pF, or the sampler's switch held on
* by a gate about VDD above the level and its 2 pF behind it
xoutput core out 0 matramp_output
cload out 0 {sampled > 0.5 ? 1e-18 : 2e-12}
vgate gate 0 {sampled > 0.5 ? level + vdd : 0}
xsampler out gate held 0 0 adc_sampler_switch

* wire loads of the integrator and the analog block
cw_sink sink 0 10f
cw_sum sum 0 15f
cw_core core 0 40f
cw_vg vg 0 20f
cw_dump dump 0 10f
cw_core_block core 0 30f
cw_out out 0 30f

* dc servo that parks core during the ramp loop, open above a few hertz
* rservo disconnects it for the reset loop, where the switch sets the level.
* The shift is clamped so that the servo never pulls sum below 0.35 V. A plain
* source lets the operating point settle with sum far below ground, where the
* open reset switch conducts and drags vg and the op-amp inputs down with it.
.param level=0.45 closed=0 stopped=0 sampled=0
bshift core servo v = min({level - 0.4}, max(v(core) - 0.35, 0))
lservo servo mid 1e9
rservo mid sum {closed > 0.5 ? 1e15 : 1m}

.control

* cases: op-amp loop (0) or follower (1), level of core, reset, stop, sampler
compose loops values 0 0 0 0 0 0 1 1
compose levels values 0.45 1.35 0.45 1.35 0.40 0.40 0.45 0.45
compose resets values 0 0 0 0 1 1 0 0
compose stops values 0 0 0 0 1 1 0 1
compose samplers values 0 0 1 1 0 1 0 0
let pm = vector(8)
let ugf = vector(8)
let k = 0
while k lt 8
  let value = levels[k]
  alterparam level = $&value
  let value = resets[k]
  alterparam closed = $&value
  let value = stops[k]
  alterparam stopped = $&value
  let value = samplers[k]
  alterparam sampled = $&value
  reset

* the loop must sit where it was put
  save core sum vg dump out held
  op
  let parked = abs(v(core) - levels[k])
  let virtual = abs(v(sum) - v(vg))
  let follows = abs(v(dump) - v(vg))
  if parked gt 0.03
    echo "error: core is at $&v(core) V in case $&k"
  end
  if virtual gt 0.01
    echo "error: sum is $&virtual V away from vg in case $&k"
  end
  if follows gt 0.03
    echo "error: dump is $&follows V away from vg in case $&k"
  end
  if samplers[k] = 1
    let behind = abs(v(held) - v(out))
    if behind gt 1e-3
      echo "error: the sampler holds $&behind V away from out in case $&k"
    end
  end
  destroy all

* voltage injection, then current injection
* The return ratios tv and ti of the two runs give t = (tv ti - 1)/(2 + tv + ti).
  if loops[k] = 0
    save amp core vprobe#branch
    alter vprobe ac = 1
    ac dec 20 10 1g
    let tv = -v(amp)/v(core)
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 20 10 1g
    let ip = -i(vprobe)
    alter iprobe ac = 0
  else
    save dump sense vfollower#branch
    alter vfollower ac = 1
    ac dec 20 10 1g
    let tv = -v(dump)/v(sense)
    alter vfollower ac = 0
    alter ifollower ac = 1
    ac dec 20 10 1g
    let ip = -i(vfollower)
    alter ifollower ac = 0
  end
  let ti = -ip/(ip + 1)
  let t = (ac1.tv*ti - 1)/(2 + ac1.tv + ti)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let crossing = -1
  meas ac crossing when tdb=0 fall=1
  if crossing lt 0
    echo "error: the loop gain never crosses unity in case $&k"
  end
  let phase_deg = 0
  meas ac phase_deg find tph at=crossing
  let pm[k] = 180 + phase_deg
  let ugf[k] = crossing/1e6
  destroy all
  let k = k + 1
end

let pm_ramp_0p45_deg = pm[0]
let pm_ramp_1p35_deg = pm[1]
let pm_ramp_sampled_0p45_deg = pm[2]
let pm_ramp_sampled_1p35_deg = pm[3]
let pm_reset_2pf_deg = pm[4]
let pm_reset_sampled_deg = pm[5]
let pm_ramp_deg = vecmin(pm[0,3])
let pm_reset_deg = vecmin(pm[4,5])
let pm_deg = vecmin(pm[0,5])
let follower_pm_run_deg = pm[6]
let follower_pm_stop_deg = pm[7]
let follower_pm_deg = vecmin(pm[6,7])
let ugf_ramp_0p45_mhz = ugf[0]
let ugf_ramp_1p35_mhz = ugf[1]
let ugf_ramp_sampled_0p45_mhz = ugf[2]
let ugf_ramp_sampled_1p35_mhz = ugf[3]
let ugf_reset_mhz = ugf[4]
let ugf_reset_sampled_mhz = ugf[5]
let ugf_follower_run_mhz = ugf[6]
let ugf_follower_stop_mhz = ugf[7]
print pm_ramp_0p45_deg pm_ramp_1p35_deg pm_ramp_sampled_0p45_deg pm_ramp_sampled_1p35_deg
print pm_reset_2pf_deg pm_reset_sampled_deg pm_ramp_deg pm_reset_deg pm_deg
print follower_pm_run_deg follower_pm_stop_deg follower_pm_deg
print ugf_ramp_0p45_mhz ugf_ramp_1p35_mhz ugf_ramp_sampled_0p45_mhz ugf_ramp_sampled_1p35_mhz
print ugf_reset_mhz ugf_reset_sampled_mhz ugf_follower_run_mhz ugf_follower_stop_mhz
.endc
.end
