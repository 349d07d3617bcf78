matramp bias and sink start-up from a supply ramp, integrator held in reset
* trapezoidal integration rings on the sensed current by 0.18% at ff_hot
.options num_threads=1 method=gear
.param ramp = 2u
.csparam ramp = {ramp}

* supply, reference and bias current rise together
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vref vref_source 0 dc {vref} pwl(0 0 {ramp} {vref})
rref vref_source vref 100
iref 0 ibias dc {ibias} pwl(0 0 {ramp} {ibias})
rbias ibias 0 1g
xbias ibias nbias ncas pbias vdd 0 matramp_bias
xladder vref tapsel cref vg vdd 0 matramp_ladder

* logic outputs while RST_N is low: reset closed, sink not stopped, code 0
vrst rst_source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rrst rst_source rst 1k
rstop stop 0 1k
rtapsel tapsel 0 1k
rtrim5 trim5 0 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* integrator from its leaf cells, with the sink current sensed
xsink sink_out nbias ncas trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 matramp_sink
vsense sink_out sink 0
xstop sink sum dump dump vg stop pbias vdd 0 matramp_stop_switch
xreset sum core dump rst vdd 0 matramp_reset_switch
xcap sum core matramp_cap
xsumcap sum 0 matramp_sum_cap
xopamp vg sum core pbias vdd 0 matramp_opamp
xoutput core out 0 matramp_output
cload out 0 2p

* wire loads of the integrator and the analog block
cw_sink sink 0 10f
cw_sum sum 0 15f
cw_core core 0 70f
cw_vg vg 0 60f
cw_dump dump 0 10f
cw_nbias nbias 0 60f
cw_ncas ncas 0 40f
cw_pbias pbias 0 60f
cw_cref cref 0 20f
cw_out out 0 30f

.control
* settled sink current from the sources' dc values
op
let settled = -i(vsense)
let settled_na = settled*1e9
echo "sink_settled_na = $&settled_na"
set settled = "$&settled"

* the transient starts from 0 V, since its operating point takes each
* source's value at time 0
save vsense#branch nbias
tran 0.1u 300u
let error_pct = abs(-i(vsense)/$settled - 1)*100
let last = length(error_pct) - 1
let end_error_pct = error_pct[last]
echo "end_error_pct = $&end_error_pct"
meas tran nbias_peak_v max v(nbias)

* a run that ends outside the band prints no settling time, so its row fails
if end_error_pct < 0.1
  meas tran settled_at when error_pct=0.2 cross=last
  let settle_us = (settled_at - ramp)*1e6
  echo "settle_us = $&settle_us"
else
  echo "startup: the sink current ends $&end_error_pct % from its settled value"
end
.endc
.end
