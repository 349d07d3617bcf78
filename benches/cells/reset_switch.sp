matramp_reset_switch: closed resistance and open leakage into SUM
* The default gmin of 1e-12 S across every junction alone would show about
* 1 pA into SUM, so it is lowered to read the kit's own leakage.
.options num_threads=1 gmin=1e-15
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vsum sum 0 0.4
vout out 0 0.4
vvg vg 0 0.4
vrst rst 0 0
xdut sum out vg rst vdd 0 matramp_reset_switch

.control

* open: over the swing of OUT, with SUM at vg and 5 mV off it
let leak = vector(9)
let levels = vector(3)
let levels[0] = 0.4
let levels[1] = 0.93
let levels[2] = 1.46
let sums = vector(3)
let sums[0] = 0.4
let sums[1] = 0.395
let sums[2] = 0.405
let n = 0
let j = 0
while j lt 3
  alter vsum dc = sums[j]
  let k = 0
  while k lt 3
    alter vout dc = levels[k]
    op
    let leak[n] = abs(i(vsum)) * 1e12
    destroy all
    let n = n + 1
    let k = k + 1
  end
  let j = j + 1
end
let leak_pa = vecmax(leak)
print leak_pa

* closed: 1 mV across the switch about 0.40 V
alter vrst dc = vddc
alter vsum dc = 0.3995
alter vout dc = 0.4005
op
let ron_kohm = 1e-3 / i(vsum) / 1e3
print ron_kohm
.endc
.end
