source [file join [file dirname [info script]] bench.tcl]
namespace import ::matramp::measure::*

set trim [bench::trimmed]
set code [dict get $trim code]
set sequence [bench::ramp_sequence [dict get $trim slope] 0 0]

# the accuracy check reruns with half the step and a tenth of reltol
set step 20n
set reltol 1e-5
if {[info exists ::env(MATRAMP_INL_CHECK)]} {
    set step 10n
    set reltol 1e-6
}

bench::deck inl "matramp ramp linearity" [string cat \
    ".options reltol=$reltol vntol=1e-7 abstol=1e-14\n" \
    [bench::drivers] [bench::sources] [bench::dut] [bench::clock clk] [bench::trim_inputs $code] \
    [bench::ramp_inputs $sequence] \
    [string map [list @STEP@ $step @END@ [dict get $sequence end]] {
.save v(out)
.tran 5n @END@ 0 @STEP@
.control
run
wrdata inl_out.txt v(out)
.endc
}]]

bench::run inl
set release [dict get $sequence release2]
set wave [read_waveform [file join [bench::dir] inl_out.txt]]
set fit [inl_fit [bench::after $wave $release] 0.45 1.35]
bench::figure inl_uv [dict get $fit inl_uv]
bench::figure worst_at_us [expr {([dict get $fit worst_time] - $release) * 1e6}]
bench::figure slope_vus [expr {[dict get $fit slope] * 1e-6}]
bench::figure duration_us [expr {1.0 / [dict get $fit slope] * 1e6}]
bench::figure code $code
