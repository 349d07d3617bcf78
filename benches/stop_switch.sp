matramp stop switch with its sink and follower
.options num_threads=1
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
iref 0 src {ibias}
rref src ibias 1k
xbias ibias nbias ncas pbias vdd 0 matramp_bias
xsink sink nbias ncas trim5 0 0 0 0 0 vdd 0 matramp_sink
rt5 vdd trim5 1k

* sum is held at the virtual ground by the bench, vg comes through the filter's resistance
vsum sum 0 0.4
* a 10 mV pulse on vg from 10 us, while stopped, shows the follower's loop
* vg is back at the level of sum before the restart at 15 us
vvg vgsrc 0 pwl(0 0.4 10u 0.4 10.002u 0.41 12.5u 0.41 12.502u 0.4)
rvg vgsrc vg 300k
xstop sink sum vg stop pbias vdds 0 matramp_stop_switch
vstop stopsrc 0 pwl(0 0 5u 0 5.002u {vdd} 15u {vdd} 15.002u 0)
rstop stopsrc stop 1k

.tran 5n 25u
.control
run
meas tran isink_run avg i(vsum) from=3u to=4.9u
meas tran isink_stop avg i(vsum) from=13u to=14.9u
meas tran vdump find v(xstop.dump) at=14.9u
meas tran vgfinal find v(vg) at=14.9u
meas tran dumpbefore find v(xstop.dump) at=9.9u
meas tran dumppeak max v(xstop.dump) from=10u to=12.4u
meas tran dumpstep find v(xstop.dump) at=12.4u
meas tran vsinknode find v(sink) at=14.9u
meas tran iddf avg i(vdds) from=13u to=14.9u
meas tran qrestart integ i(vsum) from=15u to=17u
meas tran isink_after avg i(vsum) from=20u to=24.9u
let sink_na = isink_run*1e9
let stopped_na = isink_stop*1e9
let dump_mv = (vdump - vgfinal)*1e3
let overshoot_pct = (dumppeak - dumpstep)/(dumpstep - dumpbefore)*100
let follower_ua = -iddf*1e6
let step_uv = (qrestart - isink_after*2u)/10p*1e6
echo "sink_run_na = $&sink_na"
echo "sink_stopped_na = $&stopped_na"
echo "dump_offset_mv = $&dump_mv"
echo "follower_overshoot_pct = $&overshoot_pct"
echo "sink_node_stopped_v = $&vsinknode"
echo "follower_ua = $&follower_ua"
echo "restart_step_uv = $&step_uv"
.endc
.end
