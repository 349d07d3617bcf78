matramp op-amp gain, supply rejection, slew and supply current
.options num_threads=1

* supply and bias
vdd vdd 0 {vdd} ac 0
vidd vdd vdda 0
iref 0 src {ibias}
rref src ibias 1k
xbias ibias nbias ncas pbias vdd 0 matramp_bias

* integrator around the op-amp, held at its level by a servo
* The servo inductor closes the loop at dc only, and vshift sets out = 0.4 V + vshift.
* vinj drives the loop differentially, so the input common mode stays put.
vvg vgsrc 0 0.4
rvg vgsrc inp 1k
xamp inp sum out pbias vdda 0 matramp_opamp
vinj out bottom 0 ac 0
xcf sum bottom matramp_cap
cload out 0 2p
vshift out servo 0.5
lservo servo sum 1e9

* slew, switched-capacitor gain of one after a reset
* The input capacitor adds about 5 pF to the load on out2, so the rising figure is
* lower than in the integrator.
rvg2 vgsrc inp2 1k
xamp2 inp2 sum2 out2 pbias vdd 0 matramp_opamp
xcf2 sum2 out2 matramp_cap
xcin2 sum2 step matramp_cap
xrst2 sum2 out2 inp2 rst vdd 0 matramp_reset_switch
cload2 out2 0 2p
vstep stepsrc 0 pwl(0 1.4 3u 1.4 3.002u 0.4 7u 0.4 7.002u 1.4)
rstep stepsrc step 1k
vrst rstsrc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rrst rstsrc rst 1k

* feedback capacitor alone, current read at its bottom plate
vcftop cftop 0 0 ac 0
vcfbot cfbot 0 0
xcfm cftop cfbot matramp_cap

.control
let shifts = vector(6)
let shifts[0] = 0.00
let shifts[1] = 0.05
let shifts[2] = 0.50
let shifts[3] = 0.95
let shifts[4] = 1.00
let shifts[5] = 1.06
let gains = vector(6)
let ugfs = vector(6)
let ripple1 = vector(6)
let ripple10 = vector(6)

* open-loop gain and supply rejection at each output level
let k = 0
while k lt 6
  alter vshift dc = shifts[k]

  alter vinj ac = 1
  alter vdd ac = 0
  save out sum inp
  ac dec 20 10 100meg
  let a = v(out)/(v(inp) - v(sum))
  let adb = db(a)
  let gains[k] = adb[0]
  let ugf = -1
  meas ac ugf when adb=0 fall=1
  if ugf lt 0
    echo "error: no unity-gain crossing at level $&k"
  end
  let ugfs[k] = ugf
  destroy all

* 50 mV on vdd with the integrator closed
  alter vinj ac = 0
  alter vdd ac = 0.05
  save out
  ac dec 20 100k 20meg
  let ripple = mag(v(out))*1e3
  let p1 = -1
  let p10 = -1
  meas ac p1 find ripple at=1meg
  meas ac p10 find ripple at=10meg
  if p1 lt 0
    echo "error: no ripple figure at level $&k"
  end
  let ripple1[k] = p1
  let ripple10[k] = p10
  destroy all
  let k = k + 1
end
alter vdd ac = 0

let gain_db_0p40 = gains[0]
let gain_db_0p45 = gains[1]
let gain_db_0p90 = gains[2]
let gain_db_1p35 = gains[3]
let gain_db_1p40 = gains[4]
let gain_db_1p46 = gains[5]
let gain_min_db = vecmin(gains[0,4])
let ugf_mhz = vecmin(ugfs)/1e6
let psr_1mhz_0p45_mv = ripple1[1]
let psr_1mhz_1p35_mv = ripple1[3]
let psr_1mhz_mv = vecmax(ripple1[0,4])
let psr_10mhz_mv = vecmax(ripple10[0,4])
print gain_db_0p40 gain_db_0p45 gain_db_0p90 gain_db_1p35 gain_db_1p40 gain_db_1p46 gain_min_db
print ugf_mhz psr_1mhz_0p45_mv psr_1mhz_1p35_mv psr_1mhz_mv psr_10mhz_mv

* input error over the ramp window, and its departure from a line
alter vshift dc = 0.5
save out sum inp
dc vshift 0.05 0.95 0.05
let x = v(out)
let y = v(inp) - v(sum)
let mx = mean(x)
let my = mean(y)
let slope = mean((x - mx)*(y - my))/mean((x - mx)*(x - mx))
let resid = y - my - slope*(x - mx)
let inl_opamp_uv = vecmax(abs(resid))*1e6
echo "inl_opamp_uv = $&inl_opamp_uv"
* point 9 of the sweep is out = 0.9 V
let offset_mv = -y[9]*1e3
echo "offset_mv = $&offset_mv"
destroy all

* supply current of the op-amp alone
save vidd#branch
op
let idd_ua = i(vidd)*1e6
echo "idd_ua = $&idd_ua"
destroy all

* slew between 20 and 80 percent of the 1 V steps
save out2
tran 2n 10u
meas tran trise20 when v(out2)=0.6 rise=1 from=2.5u
meas tran trise80 when v(out2)=1.2 rise=1 from=2.5u
meas tran tfall80 when v(out2)=1.2 fall=1 from=6.5u
meas tran tfall20 when v(out2)=0.6 fall=1 from=6.5u
let slew_rise_vus = 0.6/(trise80 - trise20)/1e6
let slew_fall_vus = 0.6/(tfall20 - tfall80)/1e6
echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"
let slew_vus = slew_rise_vus
if slew_fall_vus lt slew_vus
  let slew_vus = slew_fall_vus
end
echo "slew_vus = $&slew_vus"
destroy all

* feedback capacitance at this corner
alter vcftop ac = 1
save vcfbot#branch
ac lin 1 1meg 1meg
let cf_pf = mag(i(vcfbot))/(2*pi*1e6)*1e12
print cf_pf
.endc
.end
