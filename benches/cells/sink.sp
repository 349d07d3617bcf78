matramp sink alone over its trim codes, biased by kit devices
.options num_threads=1
.csparam vddc = {vdd}

vdd vdd 0 {vdd}

* reference unit: a cascoded diode at the unit current
inb 0 nbias 1.52n
xmrc nbias ncas rmid 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmrl rmid nbias 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* cascode bias: long narrow diode, as in the bias block
inc 0 ncas 50n
xmnc ncas ncas 0 0 sky130_fd_pr__nfet_01v8 L=12 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

xsink out nbias ncas trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 matramp_sink
vout out 0 0.4

vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

.control
set code = 0
set prev = 0
set stepmax = 0
set stepmin = 1e9
while $code < 64
  let c = $code
  let v5 = vddc*(floor(c/32) - 2*floor(c/64))
  let v4 = vddc*(floor(c/16) - 2*floor(c/32))
  let v3 = vddc*(floor(c/8) - 2*floor(c/16))
  let v2 = vddc*(floor(c/4) - 2*floor(c/8))
  let v1 = vddc*(floor(c/2) - 2*floor(c/4))
  let v0 = vddc*(c - 2*floor(c/2))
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
.endc
.end
