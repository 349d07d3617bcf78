source [file join [file dirname [info script]] bench.tcl]
namespace import ::matramp::measure::*

set trim [bench::trimmed]
set code [dict get $trim code]
set slope [dict get $trim slope]
set sequence [bench::ramp_sequence $slope 1 0]

# the runs stop once OUT is past the top of the window, near 1.40 V, which
# leaves the window as it is and spares the last clocks before the stop
set release [dict get $sequence release2]
set end [expr {min([dict get $sequence end], $release + 1.0 / $slope + 0.5e-6)}]

# the comparator is clocked, with the charge tolerance of such decks, and every
# driver runs on the rippled supply. trtol 20 against the default 7 takes a
# sixth off each run; at tt it moved the 1 MHz figure at 90 degrees from 0.433
# to 0.446 mV and the 10 MHz one from 1.033 to 1.006 mV, and two references
# that differ only in it lie 0.05 mV apart at most.
proc ripple_deck {name title supply step code sequence end} {
    bench::deck $name $title [string cat \
        ".options chgtol=$bench::clocked_chgtol trtol=20\n" [bench::drivers] \
        [bench::sources $supply] [bench::dut] \
        [bench::clock clk] [bench::trim_inputs $code] [bench::ramp_inputs $sequence] \
        [string map [list @NAME@ $name @END@ $end @STEP@ $step] {
.save v(out)
.tran 1n @END@ 0 @STEP@
.control
run
wrdata @NAME@.txt v(out)
.endc
}]]
}

# A sine locked to CLK keeps one phase against every clock edge and the
# release, so each phase is a run of its own. The phase is that of the sine
# at time 0, and the clock rises at 0.25 us and every 0.5 us after it. The
# 1 MHz row takes the worst of four phases. The 10 MHz stretch row runs at
# 90 degrees only, the phase that read highest at every corner in the last
# run of all four (see the note on supply rejection at the worst phase), for
# nine runs a corner did not fit the whole run's time. PSRR_10MHZ_PHASES
# (make psrr-phases) names the 10 MHz phases to run instead.
set phases_1mhz {0 90 180 270}
set phases_10mhz {90}
if {[info exists ::env(PSRR_10MHZ_PHASES)]} {
    set phases_10mhz $::env(PSRR_10MHZ_PHASES)
    foreach phase $phases_10mhz {
        if {![string is integer -strict $phase]} {
            error "psrr: PSRR_10MHZ_PHASES holds '$phase', which is not a phase in whole degrees"
        }
    }
    if {![llength $phases_10mhz]} {
        error "psrr: PSRR_10MHZ_PHASES names no phase"
    }
}
set frequencies [list ripple_10mhz_mv 10e6 5n $phases_10mhz ripple_1mhz_mv 1e6 20n $phases_1mhz]

# the reference without the sine is stepped as finely as the 10 MHz runs, so
# that either kind of run can be read at its samples
ripple_deck psrr_reference "matramp supply rejection, no sine" "{vdd}" 5n $code $sequence $end
set names {psrr_reference}
foreach {figure frequency step phases} $frequencies {
    foreach phase $phases {
        set name [format psrr_%gmhz_%d [expr {$frequency / 1e6}] $phase]
        ripple_deck $name "matramp supply rejection at $frequency Hz, phase $phase" \
            "dc {vdd} sin({vdd} 0.05 $frequency 0 0 $phase)" $step $code $sequence $end
        lappend names $name
    }
}

# the 5 ns runs lead, since they take longest
bench::run_all $names

set reference [bench::after [read_waveform [file join [bench::dir] psrr_reference.txt]] $release]
foreach {figure frequency step phases} $frequencies {
    set waves [dict create]
    foreach phase $phases {
        set name [format psrr_%gmhz_%d [expr {$frequency / 1e6}] $phase]
        dict set waves $phase [bench::after [read_waveform [file join [bench::dir] $name.txt]] $release]
    }
    set worst [ripple_worst $reference $waves 0.45 1.35]
    dict for {phase peak} [dict get $worst peaks] {
        bench::note [format "%g MHz at %d degrees: peak %.4f mV" [expr {$frequency / 1e6}] $phase $peak]
    }
    bench::note [format "%g MHz: worst at %d degrees, %.3f us after release" [expr {$frequency / 1e6}] \
        [dict get $worst label] [expr {([dict get $worst time] - $release) * 1e6}]]
    bench::figure $figure [dict get $worst ripple_mv]
}
bench::figure code $code
