source [file join [file dirname [info script]] bench.tcl]
namespace import ::matramp::measure::*

set trim [bench::trimmed]
set code [dict get $trim code]
set slope [dict get $trim slope]
set sequence [bench::ramp_sequence $slope]

# the ADC's 2 pF reaches OUT through a kit transmission gate for 250 ns every
# 830 ns and is cleared to VSS in between, the worst start that a SAR can leave
# on it until the ADC's own start voltage is known; INL is taken from the held
# value at the end of each acquisition
set period 830e-9
set acquire 250e-9
set clear 100e-9
set first [dict get $sequence release1]
set count [expr {int(([dict get $sequence end] - $first) / $period)}]
set sample_events {{0 0}}
set clear_events {{0 0}}
set instants {}
for {set index 0} {$index < $count} {incr index} {
    set start [expr {$first + $index * $period}]
    lappend sample_events [list $start 1] [list [expr {$start + $acquire}] 0]
    lappend clear_events [list [expr {$start + $acquire + 100e-9}] 1] [list [expr {$start + $acquire + 100e-9 + $clear}] 0]
    lappend instants [expr {$start + $acquire}]
}

set load {
xsample_b sample sample_b vdd 0 driver
xsn out sample held 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xsp out sample_b held vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xcn held clear 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
csample held 0 2p
}

bench::deck inl_sampled "matramp ramp linearity into a sampling load" [string cat \
    ".options reltol=1e-5 vntol=1e-7 abstol=1e-14\n" \
    [bench::drivers] [bench::sources] [bench::clock clk] [bench::trim_inputs $code] \
    [bench::ramp_inputs $sequence] [bench::digital sample sample $sample_events] \
    [bench::digital clear clear $clear_events] [bench::dut $load] \
    [string map [list @END@ [dict get $sequence end]] {
.save v(out) v(held)
.tran 2n @END@ 0 10n
.control
run
wrdata inl_sampled.txt v(held)
.endc
}]]

bench::run inl_sampled
set wave [read_waveform [file join [bench::dir] inl_sampled.txt]]

# the held value at the end of each acquisition of the full ramp
set release [dict get $sequence release2]
set full [lmap instant $instants {expr {$instant >= $release ? $instant : [continue]}}]
lassign [::matramp::measure::samples $wave inl_sampled] times values
set held [::matramp::measure::values_at $times $values $full inl_sampled]
set samples [lmap instant $full value $held {list $instant $value}]
set fit [inl_fit $samples 0.45 1.35]
bench::figure inl_uv [dict get $fit inl_uv]
bench::figure slope_vus [expr {[dict get $fit slope] * 1e-6}]
bench::figure samples [dict get $fit points]
bench::figure code $code
