source [file join [file dirname [info script]] bench.tcl]

# bits 5 to 1 of the searched code are loaded, and the logic decides bit 0
set vdd [bench::vdd]
set code [dict get [bench::trimmed] code]
set loaded [expr {$code & 0x3e}]

# the logic's image goes into the run folder: ngspice lowercases d_cosim's model
# string, so a path with capitals would not open, and a missing image hangs it
set image [file join $bench::root build logic matramp_ctrl_cosim.vvp]
if {![file exists $image]} {
    error "top: $image is missing, run make logic first"
}
file copy -force $image [file join [bench::dir] matramp_ctrl_cosim.vvp]
set channel [open [file join $bench::root benches ctrl_xspice.inc]]
set logic [string map [list {$ROOT/build/logic/matramp_ctrl_cosim.vvp} matramp_ctrl_cosim.vvp] [read $channel]]
close $channel
foreach line [split $logic \n] {
    if {![string match {\**} $line] && [string first {$ROOT} $line] >= 0} {
        error "top: ctrl_xspice.inc names another file under \$ROOT: $line"
    }
}

set inputs {}
for {set bit 5} {$bit >= 0} {incr bit -1} {
    set level [expr {($loaded >> $bit) & 1 ? "{vdd}" : "0"}]
    append inputs "vtin$bit tin$bit 0 $level\n"
}

bench::deck top "matramp whole circuit with its control logic" [string map [list @LOGIC@ $logic @SOURCES@ [bench::sources] @INPUTS@ $inputs @VDD@ $vdd] {
@LOGIC@
@SOURCES@
* clock and the tester's inputs
vclk clk_source 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clk_source clk 500
vrst rst_source 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rst_source rst_n 1k
vrun run 0 {vdd}
vrecal recal 0 0
vload tload 0 {vdd}
@INPUTS@

xctrl clk rst_n run recal tin5 tin4 tin3 tin2 tin1 tin0 tload cmp
+ trim5 trim4 trim3 trim2 trim1 trim0 reset stop tapsel cmpen valid done fault
+ count7 count6 count5 count4 count3 count2 count1 count0 vdd 0 matramp_ctrl

* logic outputs reach the analog cells through their wiring
rt5 trim5 a_trim5 1k
rt4 trim4 a_trim4 1k
rt3 trim3 a_trim3 1k
rt2 trim2 a_trim2 1k
rt1 trim1 a_trim1 1k
rt0 trim0 a_trim0 1k
rrs reset a_reset 1k
rst stop a_stop 1k
rts tapsel a_tapsel 1k
rce cmpen a_cmpen 1k
ccmp cmp 0 5f

xdut out vref ibias clk a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_reset a_stop a_tapsel a_cmpen cmp vdd 0 matramp_analog
cload out 0 2p

.save v(out) v(reset) v(stop) v(done) v(fault) v(trim0) v(tapsel)
+ v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.tran 5n 170u 0 100n

.control
run
let half = @VDD@/2
meas tran trial_release when v(reset)=half fall=1
meas tran verify_release when v(reset)=half fall=2
meas tran ramp_release when v(reset)=half fall=3
meas tran ramp_stop when v(stop)=half rise=1
meas tran out_start find v(out) at=ramp_release
meas tran out_stop find v(out) at=ramp_stop
meas tran out_low min v(out) from=ramp_release to=ramp_stop
meas tran out_high max v(out) from=ramp_release to=ramp_stop
meas tran bit0 find v(trim0) at=verify_release
meas tran fault_end find v(fault) at=ramp_release
meas tran done_end find v(done) at=ramp_release
echo "result trial_release = $&trial_release"
echo "result ramp_release = $&ramp_release"
echo "result ramp_stop = $&ramp_stop"
echo "result out_low = $&out_low"
echo "result out_high = $&out_high"
echo "result bit0 = $&bit0"
echo "result fault = $&fault_end"
echo "result done = $&done_end"
foreach bit 7 6 5 4 3 2 1 0
  meas tran trial_c$bit find v(count$bit) at=verify_release
  meas tran verify_c$bit find v(count$bit) at=ramp_release
end
foreach bit 7 6 5 4 3 2 1 0
  let level = trial_c$bit
  echo "result trial_count$bit = $&level"
  let level = verify_c$bit
  echo "result verify_count$bit = $&level"
end
.endc
}]

set values [bench::results [bench::run top]]

proc level {values name} {
    return [expr {[bench::result $values $name] > [bench::vdd] / 2.0 ? 1 : 0}]
}
set trial 0
set verify 0
for {set bit 7} {$bit >= 0} {incr bit -1} {
    set trial [expr {2 * $trial + [level $values trial_count$bit]}]
    set verify [expr {2 * $verify + [level $values verify_count$bit]}]
}
set bit0 [level $values bit0]
set decision_ok [expr {$bit0 == ($trial >= 70 ? 1 : 0)}]
set span [expr {[bench::result $values out_high] - [bench::result $values out_low]}]

bench::figure span_v $span
bench::figure decision_ok $decision_ok
bench::figure trial_count $trial
bench::figure verify_count $verify
bench::figure bit0 $bit0
bench::figure code_search $code
bench::figure cal_fault [level $values fault]
bench::figure cal_done [level $values done]
bench::figure ramp_start_v [bench::result $values out_low]
bench::figure ramp_end_v [bench::result $values out_high]
