matramp noise estimates from .noise: sink random walk and op-amp noise at OUT
* ngspice's devices are silent in a transient, so both figures are estimates
* from small-signal noise densities. KLU breaks .noise, so the default solver
* is kept.
.options num_threads=1

vdd vdd 0 {vdd}
vvref vrefsrc 0 dc {vref} ac 1
rvref vrefsrc vref 100
iref 0 ibias {ibias}
xbias ibias nbias ncas pbias vdd 0 matramp_bias
xladder vref 0 cref vg vdd 0 matramp_ladder

* sink at code 32 with its bias chain, its current read as a voltage
xsink sink nbias ncas vdd 0 0 0 0 0 vdd 0 matramp_sink
vsink sink 0 0.4
hsink walk 0 vsink 1

* integrator without its sink, parked at 0.9 v by a dc servo that is open at
* every frequency the noise is taken over
xstop sink2 sum dump dump vg vdd pbias vdd 0 matramp_stop_switch
vsink2 sink2 0 0.4
xreset sum core dump 0 vdd 0 matramp_reset_switch
xcap sum core matramp_cap
xsumcap sum 0 matramp_sum_cap
vin vg vgin dc 0 ac 1
xopamp vgin sum core pbias vdd 0 matramp_opamp
xout core out 0 matramp_output
cload out 0 2p
bshift core servo v = 0.5
lservo servo sum 1e9
cw_sum sum 0 15f
cw_core core 0 70f

.control
set numdgt=10
let tramp = 50e-6
noise v(walk) vvref dec 20 10 100meg
setplot noise1
let f = frequency
let win = (sin(pi*f*tramp)/(pi*f))^2
let density = onoise_spectrum^2
let walk_var = integ(density*win)
let walk_uv = sqrt(walk_var[length(walk_var)-1])/10p*1e6
* point 60 of 20 a decade from 10 hz is 10 khz
let sink_fa = onoise_spectrum[60]*1e15
echo "walk_uv = $&walk_uv"
echo "sink_noise_fa_rthz = $&sink_fa"

noise v(out) vin dec 20 100 100meg
setplot noise3
let outvar = integ(onoise_spectrum^2)
let out_uv = sqrt(outvar[length(outvar)-1])*1e6
* point 60 of 20 a decade from 100 hz is 100 khz
let opamp_nv = inoise_spectrum[60]*1e9
echo "out_uv = $&out_uv"
echo "opamp_input_nv_rthz = $&opamp_nv"
.endc
.end
