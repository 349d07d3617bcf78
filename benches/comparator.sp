matramp comparator: offset at both taps, decision time, supply current, kickback with and without supply ripple, hold

.options num_threads=1 reltol=1e-5
.param tsel=0 vb=0.45 rd0=-60m rd1=60m tr1=30.75u amp1=0 amp2=0 ten_off=1 ten_on=1 ripple=0

* supplies, reference and ladder
vdd vdd 0 {vdd}
vddc vddc 0 dc {vdd} sin({vdd} {ripple} 1meg)
vref vref_src 0 {vref}
rref vref_src vref 1k
vtsel tapsel_src 0 {tsel}
rtsel tapsel_src tapsel 1k
xladder vref tapsel cref vg vdd 0 matramp_ladder

* op-amp output: second-stage output resistance and the 2 pf sampling load
vbase inp_base 0 {vb}
vramp inp_ramp inp_base pwl(0 {rd0} 0.75u {rd0} {tr1} {rd1})
vpattern inp_src inp_ramp pwl(0 {amp1} 1.4u {amp1} 1.402u {-amp1} 1.9u {-amp1} 1.902u {amp1}
+ 2.4u {amp1} 2.402u {-amp1} 2.9u {-amp1} 2.902u {amp1} 3.4u {amp1} 3.402u {-amp1}
+ 3.9u {-amp1} 3.902u {amp1} 4.4u {amp1} 4.402u {-amp1} 4.9u {-amp1} 4.902u {amp2}
+ 6.9u {amp2} 6.902u {-amp2})
rout inp_src inp 2k
cload inp 0 2p

* 2 mhz clock, enable moved just after a rising edge as the logic does
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 248n 500n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 {vdd} {ten_off} {vdd} {ten_off+2n} 0 {ten_on} 0 {ten_on+2n} {vdd})
ren en_src en 1k

xdut inp cref clk en q vddc 0 matramp_comparator

.csparam vdd_c={vdd}
.save v(inp) v(cref) v(clk) v(q) v(xdut.fire) i(vddc)

.control
let vdd_v = vdd_c
let half = vdd_v / 2
* values kept across runs live in shell variables, because each run opens a new plot
foreach tapidx 0 1
  if $tapidx = 0
    set tap = low
    alterparam tsel = 0
    let vnom = 0.45
  else
    set tap = high
    alterparam tsel = $&vdd_v
    let vnom = 1.15
  end

  * coarse ramp over 3 sigma of mismatch offset, 2 mv a clock
  alterparam vb = $&vnom
  alterparam rd0 = -60m
  alterparam rd1 = 60m
  alterparam tr1 = 30.75u
  alterparam amp1 = 0
  alterparam amp2 = 0
  alterparam ten_off = 1
  alterparam ten_on = 1
  reset
  tran 1n 31.5u
  let vdiff = v(inp) - v(cref)
  let tq = 0
  meas tran tq when v(q)=$&half rise=1 from=1.2u
  let tedge = 1u + 0.5u * floor((tq - 1u) / 0.5u)
  meas tran coarse find v(inp) at=$&tedge

  * fine ramps, 0.1 mv a clock, up then down
  let fine_lo = coarse - 3m
  alterparam vb = $&fine_lo
  alterparam rd0 = 0
  alterparam rd1 = 4m
  alterparam tr1 = 20.75u
  reset
  tran 1n 21.5u
  let vdiff = v(inp) - v(cref)
  let tq = 0
  meas tran tq when v(q)=$&half rise=1 from=1.2u
  let tedge = 1u + 0.5u * floor((tq - 1u) / 0.5u) - 1n
  meas tran level_up find vdiff at=$&tedge
  set level_up = $&level_up

  alterparam rd0 = 4m
  alterparam rd1 = 0
  reset
  tran 1n 21.5u
  let vdiff = v(inp) - v(cref)
  let tq = 0
  meas tran tq when v(q)=$&half fall=1 from=1.2u
  let tedge = 1u + 0.5u * floor((tq - 1u) / 0.5u) - 1n
  meas tran level_down find vdiff at=$&tedge
  meas tran cref_level find v(cref) at=$&tedge

  let offset_mv = 500 * ($level_up + level_down)
  let hyst_mv = 1000 * ($level_up - level_down) - 0.1
  echo offset_{$tap}_mv = $&offset_mv
  echo hysteresis_{$tap}_mv = $&hyst_mv
  set offset_{$tap} = $&offset_mv

  * 1 mv overdrive alternating, then 10 mv steady, then gated with the input reversed
  let center = cref_level + offset_mv / 1000
  alterparam vb = $&center
  alterparam rd0 = 0
  alterparam rd1 = 0
  alterparam amp1 = 1m
  alterparam amp2 = 10m
  alterparam ten_off = 6.5015u
  alterparam ten_on = 8.0015u
  reset
  tran 1n 9u

  let tdec_max = 0
  let edge = 2
  while edge < 8
    let tedge = 1u + 0.5u * edge - 0.1u
    let tclk = 0
    let tq = 0
    meas tran tclk when v(clk)=$&half rise=1 from=$&tedge
    if edge % 2 = 0
      meas tran tq when v(q)=$&half rise=1 from=$&tclk
    else
      meas tran tq when v(q)=$&half fall=1 from=$&tclk
    end
    let tdec = tq - tclk
    if tdec > tdec_max
      let tdec_max = tdec
    end
    let edge = edge + 1
  end
  let tdec_ns = 1e9 * tdec_max
  echo tdec_ns_{$tap} = $&tdec_ns

  meas tran iavg avg i(vddc) from=1u to=5u
  meas tran iavg_gated avg i(vddc) from=7u to=8u
  let idd_ua = -1e6 * iavg
  let idd_gated_ua = -1e6 * iavg_gated
  echo idd_ua_{$tap} = $&idd_ua
  echo idd_gated_ua_{$tap} = $&idd_gated_ua

  * kickback as peak-to-peak over one evaluation and its precharge, at 1 mv and at 10 mv
  meas tran inn_pp pp v(cref) from=3.995u to=4.35u
  meas tran inp_pp pp v(inp) from=3.995u to=4.35u
  meas tran inn_pp10 pp v(cref) from=5.495u to=5.85u
  meas tran inp_pp10 pp v(inp) from=5.495u to=5.85u
  let kick_inn_mv = 1000 * inn_pp
  let kick_inp_mv = 1000 * inp_pp
  let kick_inn_10mv_mv = 1000 * inn_pp10
  let kick_inp_10mv_mv = 1000 * inp_pp10
  echo kick_inn_mv_{$tap} = $&kick_inn_mv
  echo kick_inp_mv_{$tap} = $&kick_inp_mv
  echo kick_inn_10mv_mv_{$tap} = $&kick_inn_10mv_mv
  echo kick_inp_10mv_mv_{$tap} = $&kick_inp_10mv_mv

  meas tran q_min_gated min v(q) from=6.6u to=8.5u
  meas tran q_after find v(q) at=8.9u
  meas tran fire_gated max v(xdut.fire) from=6.8u to=8.45u
  meas tran fire_width trig v(xdut.fire) val=$&half rise=1 from=6.45u targ v(xdut.fire) val=$&half fall=1 from=6.45u
  let hold_ok = (q_min_gated gt 0.9 * vdd_v) * (q_after lt 0.1 * vdd_v) * (fire_gated lt 0.1 * vdd_v)
  let fire_width_ns = 1e9 * fire_width
  echo hold_ok_{$tap} = $&hold_ok
  echo fire_gated_max_v_{$tap} = $&fire_gated
  echo fire_width_ns_{$tap} = $&fire_width_ns
end

let offset_diff_mv = $offset_high - $offset_low
echo offset_diff_mv = $&offset_diff_mv

* kick on inp with inp 0.6 v below the high tap, moved by a 50 mv 1 mhz sine on the comparator's own supply
alterparam tsel = $&vdd_v
alterparam vb = 0.55
alterparam rd0 = 0
alterparam rd1 = 0
alterparam amp1 = 0
alterparam amp2 = 0
alterparam ten_off = 1
alterparam ten_on = 1
alterparam ripple = 0
reset
tran 1n 4.5u
set clean_plot = $curplot
alterparam ripple = 50m
reset
tran 1n 4.5u
let inp_moved = abs(v(inp) - interpolate({$clean_plot}.v(inp)))
meas tran ripple_kick max inp_moved from=1.5u to=4.5u
let kick_ripple_mv = 1000 * ripple_kick
echo kick_ripple_mv = $&kick_ripple_mv
.endc
.end
