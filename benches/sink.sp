matramp sink over its trim codes
.options num_threads=1
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
iref 0 src {ibias}
rref src ibias 1k
xbias ibias nbias ncas pbias vdd 0 matramp_bias
xsink out nbias ncas trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 matramp_sink
vout out 0 0.4

* trim bits through their source resistance
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

.control
set code = 0
set prev = 0
set stepmax = 0
set stepmin = 1e9
while $code < 64
  let c = $code
  let b5 = floor(c/32)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  let v5 = b5*vddc
  let v4 = b4*vddc
  let v3 = b3*vddc
  let v2 = b2*vddc
  let v1 = b1*vddc
  let v0 = b0*vddc
  alter vt5 dc = v5
  alter vt4 dc = v4
  alter vt3 dc = v3
  alter vt2 dc = v2
  alter vt1 dc = v1
  alter vt0 dc = v0
  op
  let inow = -i(vout)*1e9
  if $code = 0
    set i0 = "$&inow"
    let n = nbias
    let x = v(xsink.tailf)
    echo "nbias_v = $&n"
    echo "vds_unit_v = $&x"
    let idd = -i(vdd)*1e6
    echo "bias_idd_ua = $&idd"
  else
    let d = inow - $prev
    if d > $stepmax
      set stepmax = "$&d"
    end
    if d < $stepmin
      set stepmin = "$&d"
    end
  end
  if $code = 32
    set i32 = "$&inow"
  end
  set prev = "$&inow"
  let code = c + 1
  set code = "$&code"
end
let i63 = $prev
let step = (i63 - $i0)/63
let dnlmax = $stepmax/step - 1
let dnlmin = $stepmin/step - 1
echo "i_code0_na = $i0"
echo "i_code32_na = $i32"
echo "i_code63_na = $&i63"
let range = i63/$i0
echo "trim_range = $&range"
echo "step_dnl_max = $&dnlmax"
echo "step_dnl_min = $&dnlmin"

* compliance at code 32
alter vt5 dc = vddc
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vout dc = 0.35
op
let i35 = -i(vout)*1e9
let comp = (i35/$i32 - 1)*100
echo "compliance_0p35_pct = $&comp"
alter vout dc = 1.46
op
let i146 = -i(vout)*1e9
let drain = (i146/$i32 - 1)*100
echo "out_1p46_pct = $&drain"
.endc
.end
