source [file join [file dirname [info script]] bench.tcl]
namespace import ::matramp::measure::*

set trim [bench::trimmed]
set code [dict get $trim code]
set sequence [bench::ramp_sequence [dict get $trim slope] 1 0]

# the comparator is clocked, and every driver runs on the rippled supply; the
# step resolves a 10 MHz sine by 20 points a period
proc run_with {name amplitude frequency sequence code} {
    bench::deck $name "matramp supply rejection" [string cat \
        [bench::drivers] [bench::sources "dc {vdd} sin({vdd} $amplitude $frequency)"] \
        [bench::clock clk] [bench::trim_inputs $code] [bench::ramp_inputs $sequence] [bench::dut] \
        [string map [list @NAME@ $name @END@ [dict get $sequence end]] {
.save v(out)
.tran 1n @END@ 0 5n
.control
run
wrdata @NAME@.txt v(out)
.endc
}]]
    bench::run $name
    set wave [read_waveform [file join [bench::dir] $name.txt]]
    return [bench::after $wave [dict get $sequence release2]]
}

set clean [run_with psrr_clean 0 1meg $sequence $code]
set slow [run_with psrr_1mhz 0.05 1meg $sequence $code]
set fast [run_with psrr_10mhz 0.05 10meg $sequence $code]
bench::figure ripple_1mhz_mv [dict get [ripple_peak $slow $clean 0.45 1.40] ripple_mv]
bench::figure ripple_10mhz_mv [dict get [ripple_peak $fast $clean 0.45 1.40] ripple_mv]
bench::figure code $code
