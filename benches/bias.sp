matramp bias lines loaded by the sink, the op-amp and the dump follower
.options num_threads=1

vdd vdd 0 {vdd}
* the bias block's own current through a sense source
vsense vdd vddb 0
iref 0 src {ibias}
rref src ibias 1k
xbias ibias nbias ncas pbias vddb 0 matramp_bias

* next stages: sink at code 32, op-amp as a follower of vg, stop switch stopped
xsink sum nbias ncas trim5 0 0 0 0 0 vdd 0 matramp_sink
vt5 t5 0 {vdd}
rt5 t5 trim5 1k
vvg vg 0 0.4
vsum sum_hold 0 0.4
rsum sum_hold sum 1k
xopamp vg amp amp pbias vdd 0 matramp_opamp
camp amp 0 2p
xstop sink_dump sum dump dump vg stop pbias vdd 0 matramp_stop_switch
vstop stop 0 {vdd}
xsinkd sink_dump nbias ncas 0 0 0 0 0 0 vdd 0 matramp_sink

.control
op
let ib_ua = i(vsense)*1e6
let isink_na = -i(vsum)*1e9
let vds_lower = v(xsink.tailf)
let pbias_vsg = v(vdd) - v(pbias)
echo "nbias_v = $&v(nbias)"
echo "ncas_v = $&v(ncas)"
echo "pbias_v = $&v(pbias)"
echo "pbias_vsg_v = $&pbias_vsg"
echo "vds_lower_v = $&vds_lower"
echo "bias_idd_ua = $&ib_ua"
echo "sink_code32_na = $&isink_na"

* the sink and the pbias consumers over the supply range
dc vdd 1.57 1.98 0.01
let isink = -i(vsum)*1e9
let itotal = -i(vdd)*1e6
let vdsl = v(xsink.tailf)
meas dc sink_lo find isink at=1.62
meas dc sink_hi find isink at=1.98
meas dc idd_lo find itotal at=1.62
meas dc idd_hi find itotal at=1.98
meas dc vds_min min vdsl
let sink_supply_pct = (sink_hi - sink_lo)/sink_lo*100
let load_supply_pct = (idd_hi - idd_lo)/idd_lo*100
echo "sink_supply_pct = $&sink_supply_pct"
echo "load_supply_pct = $&load_supply_pct"
echo "vds_lower_min_v = $&vds_min"
.endc
.end
