matramp integrator loop gain by Tian's method, ramp and reset loops
.options num_threads=1

* supply, reference and bias
vdd vdd 0 {vdd}
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 1k
iref 0 src {ibias}
rref src ibias 1k
xbias ibias nbias ncas pbias vdd 0 matramp_bias
xladder vref tapsel cref vg vdd 0 matramp_ladder

* control inputs through their source resistance, trim at code 32
* The reset loop runs with the sink stopped.
vtapsel tapselsrc 0 0
rtapsel tapselsrc tapsel 1k
vrst rstsrc 0 {closed*vdd}
rrst rstsrc rst 1k
vstop stopsrc 0 {closed*vdd}
rstop stopsrc stop 1k
rtrim5 vdd trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* integrator from its leaf cells, with the probe between the op-amp and out
xsink sink nbias ncas trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 matramp_sink
xstop sink sum vg stop pbias vdd 0 matramp_stop_switch
xreset sum out vg rst vdd 0 matramp_reset_switch
xcap sum out matramp_cap
xopamp vg sum amp pbias vdd 0 matramp_opamp
vprobe out amp dc 0 ac 0
iprobe 0 out dc 0 ac 0
cload out 0 2p

* wire loads as in the integrator
cw_sink sink 0 10f
cw_sum sum 0 15f
cw_out out 0 40f
cw_vg vg 0 20f

* dc servo that parks out during the ramp loop, open above a few hertz
* rservo disconnects it for the reset loop, where the switch sets the level.
* The shift is clamped so that the servo never pulls sum below 0.35 V. A plain
* source lets the operating point settle with sum far below ground, where the
* open reset switch conducts and drags vg and the op-amp inputs down with it.
.param level=0.45 closed=0
bshift out servo v = min({level - 0.4}, max(v(out) - 0.35, 0))
lservo servo mid 1e9
rservo mid sum {closed > 0.5 ? 1e15 : 1m}

.control
let pm = vector(3)
let ugf = vector(3)
let level = vector(3)
let level[0] = 0.45
let level[1] = 1.35
let level[2] = 0.40
let k = 0
while k lt 3
  if k = 0
    alterparam level = 0.45
  end
  if k = 1
    alterparam level = 1.35
  end
  if k = 2
    alterparam level = 0.40
    alterparam closed = 1
  end
  reset

* the loop must sit where it was put
  save out sum vg
  op
  let parked = abs(v(out) - level[k])
  let virtual = abs(v(sum) - v(vg))
  if parked gt 0.03
    echo "error: out is at $&v(out) V in case $&k"
  end
  if virtual gt 0.01
    echo "error: sum is $&virtual V away from vg in case $&k"
  end
  destroy all

* voltage injection, then current injection
* The return ratios tv and ti of the two runs give t = (tv ti - 1)/(2 + tv + ti).
  save amp out vprobe#branch
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 10 1g
  let tv = -v(amp)/v(out)
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 10 1g
  let ip = -i(vprobe)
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
let pm_ramp_deg = vecmin(pm[0,1])
let pm_reset_deg = pm[2]
let pm_deg = vecmin(pm)
let ugf_ramp_0p45_mhz = ugf[0]
let ugf_ramp_1p35_mhz = ugf[1]
let ugf_reset_mhz = ugf[2]
print pm_ramp_0p45_deg pm_ramp_1p35_deg pm_ramp_deg pm_reset_deg pm_deg
print ugf_ramp_0p45_mhz ugf_ramp_1p35_mhz ugf_reset_mhz
.endc
.end
