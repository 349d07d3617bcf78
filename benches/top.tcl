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

# A trial ramp moves 10 mV a clock, so the comparator's decisions need far less
# than the 1e-4 that its own threshold bench needs; 1e-3 gives the same counts
# and decisions at less than half the run time, and decision_ok would catch a
# false decision against the crossings of core. The charge tolerance is that
# of every deck with the comparator clocked (bench::clocked_chgtol). The run
# ends 9 us after RAMP_VALID falls at the latest corner (145.8 us at ff_hot).
bench::deck top "matramp whole circuit with its control logic" [string map [list @LOGIC@ $logic @SOURCES@ [bench::sources] @INPUTS@ $inputs @VDD@ $vdd @CHGTOL@ $bench::clocked_chgtol] {
.options reltol=1e-3 chgtol=@CHGTOL@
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

.save v(out) v(reset) v(done) v(fault) v(trim0) v(clk) v(valid)
+ v(xdut.core) v(xdut.xladder.tap9) v(xdut.xladder.tap23)
+ v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.tran 5n 155u 0 100n

.control
run
let half = @VDD@/2
meas tran trial_release when v(reset)=half fall=1
meas tran verify_release when v(reset)=half fall=2
meas tran ramp_release when v(reset)=half fall=3
meas tran bit0 find v(trim0) at=verify_release
let last = length(v(done)) - 1
let done_end = v(done)[last]
let fault_end = v(fault)[last]
echo "result trial_release = $&trial_release"
echo "result verify_release = $&verify_release"
echo "result ramp_release = $&ramp_release"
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
wrdata top_core.txt v(xdut.core)
wrdata top_tap9.txt v(xdut.xladder.tap9)
wrdata top_tap23.txt v(xdut.xladder.tap23)
wrdata top_clk.txt v(clk)
wrdata top_valid.txt v(valid)
wrdata top_out.txt v(out)
.endc
}]

set values [bench::results [bench::run top]]

# a logic output between the rails is unknown, so it cannot stand for a bit
proc level {values name} {
    set value [bench::result $values $name]
    set vdd [bench::vdd]
    if {$value > 0.1 * $vdd && $value < 0.9 * $vdd} {
        error "top: $name is $value V, neither low nor high"
    }
    return [expr {$value > $vdd / 2.0 ? 1 : 0}]
}
set trial 0
set verify 0
for {set bit 7} {$bit >= 0} {incr bit -1} {
    set trial [expr {2 * $trial + [level $values trial_count$bit]}]
    set verify [expr {2 * $verify + [level $values verify_count$bit]}]
}
set bit0 [level $values bit0]

proc wave {name} {
    return [::matramp::measure::read_waveform [file join [bench::dir] top_$name.txt]]
}
set half [expr {$vdd / 2.0}]

# edges between the tap crossings of the trial ramp on the core node, against
# the taps' own mean levels over the trial
set trial_release [bench::result $values trial_release]
set verify_release [bench::result $values verify_release]
set core [wave core]
set taps {}
foreach tap {tap9 tap23} {
    lappend taps [dict get [::matramp::measure::wave_stats [wave $tap] $trial_release $verify_release] mean]
}
set low [::matramp::measure::first_crossing $core [lindex $taps 0] $trial_release]
set high [::matramp::measure::first_crossing $core [lindex $taps 1] $low]
set edges [::matramp::measure::count_edges [wave clk] $half $low $high]
bench::note [format "trial ramp crosses tap 9 (%.4f V) at %.4f us and tap 23 (%.4f V) at %.4f us" \
    [lindex $taps 0] [expr {$low * 1e6}] [lindex $taps 1] [expr {$high * 1e6}]]

set decision [::matramp::measure::decision_check [dict create trial $trial verify $verify bit0 $bit0 \
    done [level $values done] fault [level $values fault] edges $edges]]
if {![dict get $decision ok]} {
    bench::note "decision fails: [dict get $decision reason]"
}

# full ramp while RAMP_VALID is high
set valid [wave valid]
set ramp_release [bench::result $values ramp_release]
set valid_start [::matramp::measure::first_crossing $valid $half $ramp_release]
set valid_stop [::matramp::measure::first_crossing $valid $half $valid_start fall]
set ramp [::matramp::measure::wave_stats [wave out] $valid_start $valid_stop]

bench::figure span_v [dict get $ramp span]
bench::figure decision_ok [dict get $decision ok]
bench::figure trial_count $trial
bench::figure trial_edges $edges
bench::figure verify_count $verify
bench::figure bit0 $bit0
bench::figure code_search $code
bench::figure cal_fault [level $values fault]
bench::figure cal_done [level $values done]
bench::figure ramp_start_v [dict get $ramp low]
bench::figure ramp_end_v [dict get $ramp high]
