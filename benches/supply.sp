matramp supply current over a trial ramp with the comparator clocked
.options num_threads=1
.include spice/matramp_integrator.spice
.include spice/matramp_analog.spice

vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100
iref 0 ibias {ibias}
rbias ibias 0 1g

* code 32, released at 4 us, tap 23 once past 0.45 V
vclk clk_source 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clk_source clk 500
vrst rst_source 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
rrst rst_source rst 1k
vtap tap_source 0 pwl(0 0 6.5u 0 6.502u {vdd})
rtap tap_source tapsel 1k
ven en_source 0 pwl(0 0 2.5u 0 2.502u {vdd})
ren en_source cmpen 1k
vt5 trim5 0 {vdd}

xdut out vref ibias clk trim5 0 0 0 0 0 rst 0 tapsel cmpen cmp vdd 0 matramp_analog
ccmp cmp 0 5f
cload out 0 2p

.tran 5n 42u
.control
run
meas tran iavg avg i(vdd) from=5u to=41u
meas tran out_end find v(out) at=41u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
echo "out_end_v = $&out_end"
.endc
.end
