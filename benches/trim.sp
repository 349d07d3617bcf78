matramp short ramps at the lowest and highest trim codes
.options num_threads=1
.csparam vddc = {vdd}
.include spice/matramp_integrator.spice

vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100
iref 0 ibias {ibias}
rbias ibias 0 1g

* the comparator is idle on these ramps, so the integrator is built without it
xbias ibias nbias ncas pbias vdd 0 matramp_bias
xladder vref 0 cref vg vdd 0 matramp_ladder
xintegrator core vg nbias ncas pbias trim5 trim4 trim3 trim2 trim1 trim0 rst 0 vdd 0 matramp_integrator
xoutput core out 0 matramp_output
cw_core core 0 30f
cw_out out 0 30f
cload out 0 2p

vrst rst_source 0 pwl(0 {vdd} 4.255u {vdd} 4.257u 0)
rrst rst_source rst 1k
vtrim trim_source 0 0
rt5 trim_source trim5 1k
rt4 trim_source trim4 1k
rt3 trim_source trim3 1k
rt2 trim_source trim2 1k
rt1 trim_source trim1 1k
rt0 trim_source trim0 1k

* the slowest code reaches 0.75 V about 32 us in at ss_cold
.save v(out)
.tran 10n 38u 0 50n
.control
run
wrdata trim_code0.txt v(out)
alter vtrim dc = $&vddc
tran 10n 24u 0 50n
wrdata trim_code63.txt v(out)
.endc
.end
