matramp stop switch: restart through a closed reset switch, against a ramp without a stop
.options num_threads=1 reltol=1e-5 vntol=1e-7 abstol=1e-14

* the integrator of spice/matramp_integrator.spice with the stop switch on a
* supply of its own, so that the follower's current can be read
.subckt restart_integrator core out vg trim5 trim4 trim3 trim2 trim1 trim0 rst stop ibias vdd vdds vss
xbias ibias nbias ncas pbias vdd vss matramp_bias
xsink sink nbias ncas trim5 trim4 trim3 trim2 trim1 trim0 vdd vss matramp_sink
xstop sink sum dump dump vg stop pbias vdds vss matramp_stop_switch
xreset sum core dump rst vdd vss matramp_reset_switch
xcap sum core matramp_cap
xsumcap sum vss matramp_sum_cap
xopamp vg sum core pbias vdd vss matramp_opamp
xoutput core out vss matramp_output
cw_sink sink vss 10f
cw_sum sum vss 15f
cw_core core vss 40f
cw_vg vg vss 20f
cw_dump dump vss 10f
cw_nbias nbias vss 60f
cw_ncas ncas vss 40f
cw_pbias pbias vss 60f
cw_core_block core vss 30f
cw_out out vss 30f
.ends restart_integrator

.subckt driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
.ends driver

* supplies, reference and bias
vdd vdd 0 {vdd}
vdds_stopped vdds_stopped 0 {vdd}
vdds_running vdds_running 0 {vdd}
vref_stopped vref_stopped 0 {vref}
vref_running vref_running 0 {vref}
iref_stopped 0 ibias_stopped {ibias}
iref_running 0 ibias_running {ibias}

* vg from a ladder of its own for each integrator
xladder_stopped vref_stopped 0 cref_stopped vg_stopped vdd 0 matramp_ladder
xladder_running vref_running 0 cref_running vg_running vdd 0 matramp_ladder
cw_vg_stopped vg_stopped 0 40f
cw_vg_running vg_running 0 40f

* trim at code 32
vtrim_high trim_high_in 0 0
vtrim_low trim_low_in 0 {vdd}
xdtrim_high trim_high_in trim_high vdd 0 driver
xdtrim_low trim_low_in trim_low vdd 0 driver

* clock edges at 0.25 us and every 0.5 us after, the logic 5 ns behind them.
* Released at 4.25 us, STOP at 11.25 us, RESET at 15.25 us, STOP low one clock
* later, released 8 clocks after RESET rose. The second integrator never stops.
vrst rst_in 0 pwl(0 0 4.255u 0 4.257u {vdd} 15.255u {vdd} 15.257u 0 19.255u 0 19.257u {vdd})
xdrst_stopped rst_in rst_stopped vdd 0 driver
xdrst_running rst_in rst_running vdd 0 driver
vstop stop_in 0 pwl(0 {vdd} 11.255u {vdd} 11.257u 0 15.755u 0 15.757u {vdd})
xdstop stop_in stop_stopped vdd 0 driver
vstay stay_in 0 {vdd}
xdstay stay_in stop_running vdd 0 driver

xstopped core_stopped out_stopped vg_stopped trim_high trim_low trim_low trim_low trim_low trim_low
+ rst_stopped stop_stopped ibias_stopped vdd vdds_stopped 0 restart_integrator
xrunning core_running out_running vg_running trim_high trim_low trim_low trim_low trim_low trim_low
+ rst_running stop_running ibias_running vdd vdds_running 0 restart_integrator
cload_stopped out_stopped 0 2p
cload_running out_running 0 2p

.save v(core_stopped) v(core_running) v(vg_stopped) v(xstopped.dump) i(vdds_stopped)
.tran 5n 23u
.control
run

* the follower alone draws from vdds once the stop inverters have switched
meas tran idd_run avg i(vdds_stopped) from=9u to=11.2u
meas tran idd_stop avg i(vdds_stopped) from=13u to=15.2u
meas tran dump_stop find v(xstopped.dump) at=15.2u
meas tran vg_stop find v(vg_stopped) at=15.2u
meas tran before_stopped find v(core_stopped) at=11.2u
meas tran before_running find v(core_running) at=11.2u
meas tran after_stopped find v(core_stopped) at=22.25u
meas tran after_running find v(core_running) at=22.25u
let run_ua = -idd_run*1e6
let stop_ua = -idd_stop*1e6
let currents = vector(2)
let currents[0] = run_ua
let currents[1] = stop_ua
let follower_ua = vecmax(currents)
let dump_offset_mv = (dump_stop - vg_stop)*1e3
let ramp_match_uv = (before_stopped - before_running)*1e6
let restart_step_uv = (after_stopped - after_running)*1e6
print follower_ua dump_offset_mv ramp_match_uv restart_step_uv
.endc
.end
