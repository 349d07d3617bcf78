matramp_stop_switch: supply current of the switch drivers and the follower
.options num_threads=1

vdd vdd 0 {vdd}

* pbias from one diode unit on its own supply, so that vdd carries the cell alone
vbias vbias 0 {vdd}
ibias pbias 0 2u
xdiode pbias pbias vbias vbias sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

vsum sum 0 0.4
vvg vg 0 0.4
isink sink 0 200n
vstop stop 0 pwl(0 0 10u 0 10.002u {vdd})
xdut sink sum dump dump vg stop pbias vdd 0 matramp_stop_switch

.tran 5n 20u
.control
run
meas tran idd_run avg i(vdd) from=8u to=9.9u
meas tran idd_stop avg i(vdd) from=18u to=19.9u
meas tran dump_stop find v(dump) at=19.9u
let run_ua = -idd_run*1e6
let stop_ua = -idd_stop*1e6
let currents = vector(2)
let currents[0] = run_ua
let currents[1] = stop_ua
let follower_ua = vecmax(currents)
let dump_offset_mv = (dump_stop - 0.4)*1e3
echo "run_ua = $&run_ua"
echo "stop_ua = $&stop_ua"
echo "dump_offset_mv = $&dump_offset_mv"
echo "follower_ua = $&follower_ua"
.endc
.end
