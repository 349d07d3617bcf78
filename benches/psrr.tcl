source [file join [file dirname [info script]] bench.tcl]
namespace import ::matramp::measure::*

set trim [bench::trimmed]
set code [dict get $trim code]
set sequence [bench::ramp_sequence [dict get $trim slope] 1 0]

# the comparator is clocked, with the charge tolerance of such decks, and every
# driver runs on the rippled supply
proc ripple_deck {name frequency step sequence code} {
    bench::deck $name "matramp supply rejection at $frequency Hz" [string cat \
        ".options chgtol=$bench::clocked_chgtol\n" [bench::drivers] \
        [bench::sources "dc {vdd} sin({vdd} 0.05 $frequency)"] [bench::dut] \
        [bench::clock clk] [bench::trim_inputs $code] [bench::ramp_inputs $sequence] \
        [string map [list @NAME@ $name @END@ [dict get $sequence end] @STEP@ $step] {
.save v(out)
.tran 1n @END@ 0 @STEP@
.control
run
wrdata @NAME@.txt v(out)
.endc
}]]
}

# each sine gets 20 points a period, and the two runs go side by side
set runs {psrr_1mhz 1e6 50n ripple_1mhz_mv psrr_10mhz 10e6 5n ripple_10mhz_mv}
set names {}
foreach {name frequency step figure} $runs {
    ripple_deck $name $frequency $step $sequence $code
    lappend names $name
}
bench::run_all $names

# every run against a smooth fit of its own ramp
foreach {name frequency step figure} $runs {
    set wave [bench::after [read_waveform [file join [bench::dir] $name.txt]] [dict get $sequence release2]]
    set ripple [ripple_fit $wave 0.45 1.40]
    bench::note [format "%s: peak residual %.3f mV at %.3f us, fit of order %d" \
        $name [dict get $ripple ripple_mv] [expr {[dict get $ripple time] * 1e6}] [dict get $ripple order]]
    bench::figure $figure [dict get $ripple ripple_mv]
}
bench::figure code $code
