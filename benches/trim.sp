matramp short ramps at the lowest and highest trim codes
.options num_threads=1
.csparam vddc = {vdd}
.include spice/matramp_integrator.spice
.include spice/matramp_analog.spice

vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100
iref 0 ibias {ibias}
rbias ibias 0 1g

vclk clk_source 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clk_source clk 500
vrst rst_source 0 pwl(0 {vdd} 4.255u {vdd} 4.257u 0)
rrst rst_source rst 1k
vtrim trim_source 0 0
rt5 trim_source trim5 1k
rt4 trim_source trim4 1k
rt3 trim_source trim3 1k
rt2 trim_source trim2 1k
rt1 trim_source trim1 1k
rt0 trim_source trim0 1k

xdut out vref ibias clk trim5 trim4 trim3 trim2 trim1 trim0 rst 0 0 0 cmp vdd 0 matramp_analog
ccmp cmp 0 5f
cload out 0 2p

.save v(out)
.tran 5n 36u 0 20n
.control
run
wrdata trim_code0.txt v(out)
alter vtrim dc = $&vddc
run
wrdata trim_code63.txt v(out)
.endc
.end
