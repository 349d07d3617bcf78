source [file join [file dirname [info script]] bench.tcl]
namespace import ::matramp::measure::*

set trim [bench::trimmed]
set code [dict get $trim code]
set slope [dict get $trim slope]

# a trial-like ramp to 1.40 V on tap 23, then the reset that returns tapsel.
# The comparator is clocked only in the last 2 us before the reset, which is
# all that its state at the reset depends on, and the coarser step of the ramp
# halves the run.
set release 4.25e-6
set tap [bench::clock_edge [expr {$release + 0.05 / $slope + 1.0e-6}]]
set reset [bench::clock_edge [expr {$release + 1.0 / $slope}]]
set end [expr {$reset + 8.0e-6}]
set stimulus [string cat \
    [bench::digital rst rst [list {0 1} [list $release 0] [list $reset 1]]] \
    [bench::digital stop stop {{0 0}}] \
    [bench::digital tapsel tapsel [list {0 0} [list $tap 1] [list $reset 0]]] \
    [bench::digital cmpen cmpen [list {0 0} [list [expr {$reset - 2.0e-6}] 1] [list $reset 0]]]]

bench::deck settle "matramp reset settling after a trial ramp" [string cat \
    [bench::drivers] [bench::sources] [bench::dut] [bench::clock clk] [bench::trim_inputs $code] $stimulus \
    [string map [list @END@ $end] {
.save v(out)
.tran 2n @END@ 0 50n
.control
run
wrdata settle_out.txt v(out)
.endc
}]]

bench::run settle
set wave [read_waveform [file join [bench::dir] settle_out.txt]]
set peak [lindex $wave 0 1]
foreach sample $wave {
    if {[lindex $sample 0] <= $reset && [lindex $sample 1] > $peak} {
        set peak [lindex $sample 1]
    }
}

# time from the reset edge as the drivers receive it
bench::figure settle_us [expr {[settle_time $wave [expr {$reset + 5e-9}] 2e-3] * 1e6}]
bench::figure out_before_v $peak
bench::figure out_final_v [lindex $wave end 1]
bench::figure code $code
