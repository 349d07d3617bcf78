source [file join [file dirname [info script]] bench.tcl]
namespace import ::matramp::measure::*

set trim [bench::trimmed]
set code [dict get $trim code]
set slope [dict get $trim slope]

# The full ramp alone, without the trial-like ramp before it. The ADC never
# samples the trial, and with its comparator clocked the trial took more than
# half of the run.
set sequence [bench::ramp_sequence $slope 0 0]

# acquisitions of the ADC at 1.2 MS/s, only while RAMP_VALID would be high:
# from one clock after release to the stop. Cs is cleared to VSS before each
# one, the worst start that a SAR can leave on it.
set period 833e-9
set acquire 250e-9
set release [dict get $sequence release2]
set valid [expr {$release + 0.5e-6}]
set stop [dict get $sequence stop_time]
set phi_events {{0 0}}
set clear_events {{0 0}}
set starts {}
for {set start $valid} {$start + $acquire <= $stop} {set start [expr {$start + $period}]} {
    lappend clear_events [list [expr {$start - 250e-9}] 1] [list [expr {$start - 100e-9}] 0]
    lappend phi_events [list $start 1] [list [expr {$start + $acquire}] 0]
    lappend starts $start
}

# bench::digital moves every edge 5 ns late and takes 2 ns over it
set delay 6e-9

# breakpoints at the instants where the recovery is read, so that they are
# samples of the record and not interpolated across a long step
set marks {0 0}
foreach start $starts {
    foreach offset {20e-9 60e-9} {
        lappend marks [format %.6e [expr {$start + $delay + $offset}]] 0
    }
}

set load "xsampler out held phi clr vdd 0 adc_sampler\n"
append load "vmark mark 0 pwl([join $marks { }])\nrmark mark 0 1g\n"

bench::deck inl_sampled "matramp ramp linearity into the ADC's sampler" [string cat \
    ".options reltol=1e-5 vntol=1e-7 abstol=1e-14\n" \
    ".include [file join $bench::root benches adc_sampler.sp]\n" \
    [bench::drivers] [bench::sources] [bench::dut $load] [bench::clock clk] [bench::trim_inputs $code] \
    [bench::ramp_inputs $sequence] [bench::digital phi phi $phi_events] \
    [bench::digital clr clr $clear_events] \
    [string map [list @END@ [dict get $sequence end]] {
.save v(out) v(held) v(xdut.xintegrator.sum)
.tran 2n @END@ 0 10n
.control
run
wrdata inl_sampled.txt v(held) v(out) v(xdut.xintegrator.sum)
.endc
}]]

bench::run inl_sampled
set file [file join [bench::dir] inl_sampled.txt]
lassign [::matramp::measure::samples [read_waveform $file 0] held] times held_values
set out [read_waveform $file 1]
set sum [read_waveform $file 2]

# held value once the switch is open, at the nominal end of its acquisition
set ends [lmap start $starts {expr {$start + $acquire}}]
set reads [lmap end $ends {expr {$end + 50e-9}}]
set held [::matramp::measure::values_at $times $held_values $reads inl_sampled]
set points [lmap end $ends value $held {list $end $value}]
set fit [inl_fit $points 0.45 1.35]

# recovery of OUT after the acquisition that ends nearest 1.35 V
set nearest 0
for {set index 1} {$index < [llength $held]} {incr index} {
    if {abs([lindex $held $index] - 1.35) < abs([lindex $held $nearest] - 1.35)} {
        set nearest $index
    }
}
set closed [expr {[lindex $starts $nearest] + $delay}]
set recovery [recovery_tau $out $closed [expr {[lindex $ends $nearest] + $delay}] 20e-9 60e-9 [dict get $fit slope]]
bench::note [format "recovery at %.3f V: deficit %.2f mV at 20 ns, %.2f mV at 60 ns" \
    [lindex $held $nearest] [expr {[dict get $recovery early_deficit] * 1e3}] [expr {[dict get $recovery late_deficit] * 1e3}]]

bench::figure inl_uv [dict get $fit inl_uv]
bench::figure sum_min_v [dict get [wave_stats $sum $release $stop] low]
bench::figure tau_ns [expr {[dict get $recovery tau] * 1e9}]
bench::figure slope_vus [expr {[dict get $fit slope] * 1e-6}]
bench::figure samples [dict get $fit points]
bench::figure code $code
