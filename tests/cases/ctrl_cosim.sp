matramp_ctrl in ngspice through d_cosim: first reset, release and trial count

.param vdd=1.8
.options num_threads=1
.include $ROOT/benches/ctrl_xspice.inc

vdd vdd 0 {vdd}

* stimuli behind 1 kOhm with 2 ns edges, rising clock edges at 0.25 us + k 0.5 us
vclk clk_drive 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
vrst rst_drive 0 pwl(0 0 1u 0 1.002u {vdd})
vlow low_drive 0 0
rclk clk_drive clk 1k
rrst rst_drive rst_n 1k
rrun low_drive run 1k
rrecal low_drive recal 1k
rload low_drive trim_load 1k
rin5 low_drive trim_in5 1k
rin4 low_drive trim_in4 1k
rin3 low_drive trim_in3 1k
rin2 low_drive trim_in2 1k
rin1 low_drive trim_in1 1k
rin0 low_drive trim_in0 1k

* comparator decisions of the edges at 8.75 us (first crossing), 11.25 us
* (low against tap 23) and 43.75 us (second crossing, 70 clocks later),
* each 150 ns after its edge
vcmp cmp_drive 0 pwl(0 0 8.9u 0 8.902u {vdd} 11.4u {vdd} 11.402u 0 43.9u 0 43.902u {vdd})
rcmp cmp_drive cmp 1k

xctrl clk rst_n run recal trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 trim_load cmp
+ trim5 trim4 trim3 trim2 trim1 trim0 reset stop tapsel cmpen ramp_valid cal_done cal_fault
+ count7 count6 count5 count4 count3 count2 count1 count0 vdd 0 matramp_ctrl

* a gate input on every output
ct5 trim5 0 5f
ct4 trim4 0 5f
ct3 trim3 0 5f
ct2 trim2 0 5f
ct1 trim1 0 5f
ct0 trim0 0 5f
creset reset 0 5f
cstop stop 0 5f
ctapsel tapsel 0 5f
ccmpen cmpen 0 5f
cvalid ramp_valid 0 5f
cdone cal_done 0 5f
cfault cal_fault 0 5f
cc7 count7 0 5f
cc6 count6 0 5f
cc5 count5 0 5f
cc4 count4 0 5f
cc3 count3 0 5f
cc2 count2 0 5f
cc1 count1 0 5f
cc0 count0 0 5f

.control
save clk rst_n cmp reset stop tapsel cmpen ramp_valid cal_done cal_fault
+ trim5 trim4 trim3 trim2 trim1 trim0 count7 count6 count5 count4 count3 count2 count1 count0
tran 2n 47u

let half = 0.9
let failed = 0

* a failed measure keeps the value set here, which fails its check
let reset_early = 0
let trim_first = 0
let trim_rest = 2
let t_cmpen = 0
let t_release = 0
let t_tapsel = 0
let t_reset = 0
let c7 = 0
let c6 = 0
let c5 = 0
let c4 = 0
let c3 = 0
let c2 = 0
let c1 = 0
let c0 = 0
let n5 = 0
let n4 = 0
let n3 = 2
let n0 = 2
let tap_after = 2

* integrator held in reset while RST_N is low
meas tran reset_early find v(reset) at=0.6u
if reset_early lt half
  echo "ctrl_cosim: FAIL RESET low while RST_N is low"
  let failed = failed + 1
end

* trial code 32 on TRIM from the first reset clock
meas tran trim_first find v(trim5) at=3u
meas tran trim_rest max v(trim4) from=1.3u to=5u
if trim_first lt half | trim_rest gt half
  echo "ctrl_cosim: FAIL first trial code is not 32"
  let failed = failed + 1
end

* CMPEN for the last three reset clocks, release 8 clocks after the first edge;
* RESET rises once at power-on, as the reset state reaches the outputs
meas tran t_cmpen when v(cmpen)=0.9 rise=1
meas tran t_release when v(reset)=0.9 fall=1
meas tran t_tapsel when v(tapsel)=0.9 rise=1
meas tran t_reset when v(reset)=0.9 rise=2
echo "cmpen rises at $&t_cmpen, release at $&t_release, tapsel at $&t_tapsel, next reset at $&t_reset"
if abs(t_cmpen - 3.75u) gt 20n
  echo "ctrl_cosim: FAIL CMPEN rises at $&t_cmpen, not 3.75 us"
  let failed = failed + 1
end
if abs(t_release - 5.25u) gt 20n
  echo "ctrl_cosim: FAIL release at $&t_release, not 5.25 us"
  let failed = failed + 1
end

* TAPSEL three clocks after CMP rises, the count stops three clocks after the second rise
if abs(t_tapsel - 10.25u) gt 20n
  echo "ctrl_cosim: FAIL TAPSEL rises at $&t_tapsel, not 10.25 us"
  let failed = failed + 1
end
if abs(t_reset - 45.25u) gt 20n
  echo "ctrl_cosim: FAIL trial ends at $&t_reset, not 45.25 us"
  let failed = failed + 1
end

* count 70 keeps bit 5, so the next trial is code 48
meas tran c7 find v(count7) at=46u
meas tran c6 find v(count6) at=46u
meas tran c5 find v(count5) at=46u
meas tran c4 find v(count4) at=46u
meas tran c3 find v(count3) at=46u
meas tran c2 find v(count2) at=46u
meas tran c1 find v(count1) at=46u
meas tran c0 find v(count0) at=46u
let ncount = 128*(c7 gt half) + 64*(c6 gt half) + 32*(c5 gt half) + 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
meas tran n5 find v(trim5) at=46u
meas tran n4 find v(trim4) at=46u
meas tran n3 find v(trim3) at=46u
meas tran n0 find v(trim0) at=46u
meas tran tap_after find v(tapsel) at=46u
echo "count = $&ncount"
if ncount ne 70
  echo "ctrl_cosim: FAIL count $&ncount, not 70"
  let failed = failed + 1
end
if n5 lt half | n4 lt half | n3 gt half | n0 gt half | tap_after gt half
  echo "ctrl_cosim: FAIL second trial is not code 48 on tap 9"
  let failed = failed + 1
end

if failed gt 0
  echo "ctrl_cosim: $&failed failures"
  quit 1
end
echo "ctrl_cosim: pass"
quit 0
.endc

.end
