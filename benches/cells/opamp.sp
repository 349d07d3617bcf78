matramp_opamp alone: open-loop gain, unity-gain frequency and supply current
.options num_threads=1

vdd vdd 0 {vdd}

* pbias from one diode unit on its own supply, so that vdd carries the cell alone
vbias vbias 0 {vdd}
ibias pbias 0 2u
xdiode pbias pbias vbias vbias sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* the inductor closes the loop at dc only and holds out 50 mV above inp
vinp inp 0 0.4 ac 1
xdut inp inn out pbias vdd 0 matramp_opamp
cload out 0 10p
bshift shift 0 v = v(out) - 0.05
lfeedback shift inn 1e12
cinn inn 0 1

.control
save out inp inn vdd#branch
op
let idd_ua = -i(vdd)*1e6
let out_dc = v(out)
echo "out_dc = $&out_dc"
echo "idd_ua = $&idd_ua"

save out
ac dec 20 1 1g
let gain = vdb(out)
let dc_gain_db = gain[0]
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find vp(out) when gain=0 fall=1
let ugf_mhz = ugf/1e6
let phase_margin_deg = 180 + phase_ugf*180/pi
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
