matramp reset switch: on resistance, leakage into sum and charge injection
* The default gmin of 1e-12 S across every junction alone would show about 1 pA
* into sum, so it is lowered to read the kit's own leakage. reltol is tightened
* because the injection step is tens of microvolts on 0.4 V.
.options num_threads=1 gmin=1e-15 reltol=1e-5 vntol=1e-9
.csparam vddc = {vdd}

vdd vdd 0 {vdd}

* the switch alone, every pin through 1 kOhm
vsum sumsrc 0 0.4
rsum sumsrc sum 1k
vout outsrc 0 0.4
rout outsrc out 1k
vvg vgsrc 0 0.4
rvg vgsrc vg 1k
vrst rstsrc 0 0
rrst rstsrc rst 1k
xdut sum out vg rst vdd 0 matramp_reset_switch

* the switch in its integrator, released after a reset with the sink stopped
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 1k
iref 0 src {ibias}
rref src ibias 1k
xbias ibias nbias ncas pbias vdd 0 matramp_bias
rtapsel 0 tapsel 1k
xladder vref tapsel cref vg2 vdd 0 matramp_ladder
rtrim5 vdd trim5 1k
xsink sink nbias ncas trim5 0 0 0 0 0 vdd 0 matramp_sink
rstop vdd stop 1k
xstop sink sum2 dump2 dump2 vg2 stop pbias vdd 0 matramp_stop_switch
xreset sum2 out2 dump2 rst2 vdd 0 matramp_reset_switch
xcap sum2 out2 matramp_cap
xopamp vg2 sum2 out2 pbias vdd 0 matramp_opamp
cload out2 0 2p
vrst2 rst2src 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
rrst2 rst2src rst2 1k

.control

* leakage into sum while open, sum and vg at 0.4 V
save vsum#branch
let leak = vector(3)
let levels = vector(3)
let levels[0] = 0.4
let levels[1] = 0.93
let levels[2] = 1.46
let k = 0
while k lt 3
  alter vout dc = levels[k]
  op
  let leak[k] = abs(i(vsum))*1e12
  destroy all
  let k = k + 1
end
let leak_pa = vecmax(leak)
print leak_pa

* the same with the op-amp offset between sum and vg
let leak = vector(2)
alter vout dc = 1.46
alter vsum dc = 0.405
op
let leak[0] = abs(i(vsum))*1e12
destroy all
alter vsum dc = 0.395
op
let leak[1] = abs(i(vsum))*1e12
destroy all
let leak_offset_pa = vecmax(leak)
print leak_offset_pa

* on resistance across the closed switch at the reset level and at the ramp top
alter vsum dc = 0.4
alter vrst dc = vddc
save sum out vsum#branch
alter vout dc = 0.41
op
let ron_kohm = (v(out) - v(sum))/i(vsum)/1e3
print ron_kohm
destroy all
alter vout dc = 1.4
op
let ron_1p40_kohm = (v(out) - v(sum))/i(vsum)/1e3
print ron_1p40_kohm
destroy all

* step at out when the reset opens, charge into sum over Cf
alter vrst dc = 0
save out2
tran 2n 8u
meas tran held avg v(out2) from=4.5u to=4.95u
meas tran released avg v(out2) from=7u to=7.5u
let inject_uv = (released - held)*1e6
print inject_uv
.endc
.end
