package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root measure]
package require matramp::measure
namespace import ::matramp::measure::*

set scratch [file join $root build measure-test]
file delete -force $scratch
file mkdir $scratch

# matching numbers
# each expected item is a {value tolerance} pair, or one word compared exactly
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[llength $want] == 1} {
            if {$want ne $got} {
                return 0
            }
            continue
        }
        lassign $want value tolerance
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near

# signals

set pi [expr {acos(-1)}]

proc span {first last step} {
    set count [expr {int(round(($last - $first) / $step))}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$first + $index * $step}]
    }
    return $times
}

proc sampled {times function} {
    set lambda [list t $function]
    lmap time $times {list $time [apply $lambda $time]}
}

proc piecewise {t corners} {
    foreach {time0 value0} [lrange $corners 0 end-2] {time1 value1} [lrange $corners 2 end] {
        if {$t <= $time1} {
            return [expr {$value0 + ($value1 - $value0) * ($t - $time0) / ($time1 - $time0)}]
        }
    }
    return [lindex $corners end]
}

proc pairs {wave} {
    return [list [llength $wave] [lindex $wave 0] [lindex $wave end]]
}

proc keys {result args} {
    lmap key $args {dict get $result $key}
}

# A ramp of 20 mV/us that crosses 0.45 V at 2.5 us and 1.35 V at 47.5 us, with a
# bow a (x^2 - 1) + c (x^3 - x) over x = -1 .. 1 across that window. Against the
# best line of uniform weight in time, the residual is 2a/3 + 2c/5 at the top and
# 2a/3 - 2c/5 at the bottom, and smaller inside.
proc bowed {t a c} {
    set x [expr {(2.0 * $t - 50e-6) / 45e-6}]
    expr {0.45 + 0.45 * ($x + 1) + $a * ($x * $x - 1) + $c * ($x * $x * $x - $x)}
}

# steps of 2 ns over the first 5 us of the window and 100 ns elsewhere, so a fit
# that weights raw samples equally misses the answer by far more than 1%
set bow_times [concat [span 0.03e-6 2.43e-6 100e-9] [span 2.431e-6 7.499e-6 2e-9] \
    [span 7.53e-6 49.93e-6 100e-9]]
set bow_points [llength [lmap time $bow_times {
    if {$time <= 2.5e-6 || $time >= 47.5e-6} continue
    set time
}]]

proc rippled {t early late offset} {
    set amplitude [expr {$t < 25e-6 ? $early : $late}]
    set value [expr {0.40 + 2e4 * $t + $offset + $amplitude * sin(2 * $::pi * 1e6 * $t)}]

    # glitches outside the window
    if {abs($t - 1e-6) < 0.1e-6 || abs($t - 51.5e-6) < 0.1e-6} {
        set value [expr {$value + 5e-3}]
    }
    return $value
}

# exponential approach from `from` to `to` after `begin`, plus trapezoid bumps
# of 100 ns with 10 ns edges, given as start and height
proc settling {t begin from to tau {bumps {}}} {
    if {$t < $begin} {
        return $from
    }
    set value [expr {$to + ($from - $to) * exp(-($t - $begin) / $tau)}]
    foreach {start height} $bumps {
        set value [expr {$value + [piecewise $t [list \
            0.0 0.0 $start 0.0 [expr {$start + 10e-9}] $height \
            [expr {$start + 100e-9}] $height [expr {$start + 110e-9}] 0.0]]}]
    }
    return $value
}

set settle_times [span 0 6e-6 2e-9]

# time to enter a band of 2 mV around the final value of a 1 V step, tau 150 ns
set settle_expected [expr {-150e-9 * log(exp(-5e-6 / 150e-9) + 2e-3)}]

proc unit_currents {{function {expr {1.52e-9 * (100 + $code)}}}} {
    set lambda [list code $function]
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        lappend currents [apply $lambda $code]
    }
    return $currents
}

# read_waveform

test read-1.0 {ngspice writes every wrdata layout of the RC deck} -body {
    set here [pwd]
    cd $scratch
    set status [catch {exec ngspice -b [file join $cases wrdata_rc.sp] >& wrdata_rc.log} message]
    cd $here
    if {$status} {
        error "ngspice failed on wrdata_rc.sp: $message"
    }
    lmap name {one two names single single_bare} {
        file exists [file join $scratch rc_$name.txt]
    }
} -result {1 1 1 1 1}

test read-1.1 {one vector matches the RC step response} -body {
    set wave [read_waveform [file join $scratch rc_one.txt]]
    set worst 0.0
    foreach sample $wave {
        lassign $sample time value
        set exact [expr {$time < 0.5e-9 ? 0.0 : 1.0 - exp(-($time - 0.5e-9) / 1e-6)}]
        set worst [expr {max($worst, abs($value - $exact))}]
    }
    list [llength $wave] {*}[lindex $wave 0] [lindex $wave end 0] $worst
} -match near -result {516 {0 1e-15} {0 1e-15} {5e-6 1e-15} {0 2e-3}}

test read-1.2 {second pair of two vectors} -body {
    expr {[read_waveform [file join $scratch rc_two.txt] 1] eq [read_waveform [file join $scratch rc_one.txt]]}
} -result 1

test read-1.3 {first pair of two vectors is the source} -body {
    pairs [read_waveform [file join $scratch rc_two.txt]]
} -result {516 {0.0 0.0} {5e-6 1.0}}

test read-1.4 {vector chosen by name under a wr_vecnames header} -body {
    list [expr {[read_waveform [file join $scratch rc_names.txt] v(b)] eq [read_waveform [file join $scratch rc_one.txt]]}] \
        [expr {[read_waveform [file join $scratch rc_names.txt] v(a)] eq [read_waveform [file join $scratch rc_two.txt] 0]}]
} -result {1 1}

test read-1.5 {single time column under a header} -body {
    list [expr {[read_waveform [file join $scratch rc_single.txt] v(b)] eq [read_waveform [file join $scratch rc_one.txt]]}] \
        [expr {[read_waveform [file join $scratch rc_single.txt] 0] eq [read_waveform [file join $scratch rc_two.txt] 0]}]
} -result {1 1}

test read-1.6 {settling of the RC step on ngspice output} -body {
    settle_time [read_waveform [file join $scratch rc_one.txt]] 0 10e-3
} -match near -result [list [list [expr {0.5e-9 - 1e-6 * log(exp(-5 + 0.5e-3) + 0.01)}] 5e-9]]

test read-2.1 {missing file} -body {
    read_waveform [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result "read_waveform: */no_such_wave.txt: no such file"

test read-2.2 {empty file} -body {
    read_waveform [file join $cases empty.txt]
} -returnCodes error -match glob -result "read_waveform: */empty.txt: file is empty"

test read-2.3 {garbled number} -body {
    read_waveform [file join $cases garbled.txt]
} -returnCodes error -match glob -result "read_waveform: */garbled.txt: line 4: '8.99984O00e-07' is not a number"

test read-2.4 {row with a field missing} -body {
    read_waveform [file join $cases short_row.txt] 1
} -returnCodes error -match glob -result "read_waveform: */short_row.txt: line 3 has 3 fields where 4 were expected"

test read-2.5 {time running backwards} -body {
    read_waveform [file join $cases backwards.txt]
} -returnCodes error -match glob -result "read_waveform: */backwards.txt: line 5: time 4e-11 s does not increase (previous 8e-11 s)"

test read-2.6 {nan in place of a value} -body {
    read_waveform [file join $cases nan.txt]
} -returnCodes error -match glob -result "read_waveform: */nan.txt: line 5: 'nan' is not a number"

test read-2.7 {header without data} -body {
    read_waveform [file join $cases header_only.txt]
} -returnCodes error -match glob -result "read_waveform: */header_only.txt: header 'time v(a) time v(b)' but no data"

test read-2.8 {a single time point} -body {
    read_waveform [file join $cases one_point.txt]
} -returnCodes error -match glob -result "read_waveform: */one_point.txt: only one time point"

test read-2.9 {single time column without a header} -body {
    read_waveform [file join $scratch rc_single_bare.txt]
} -returnCodes error -match glob -result "read_waveform: */rc_single_bare.txt: line 2: time columns differ (1e-11 s in field 1, 9.9999e-8 s in field 3), so the columns are not pairs of time and value"

test read-2.10 {vector beyond the file} -body {
    read_waveform [file join $scratch rc_two.txt] 2
} -returnCodes error -match glob -result "read_waveform: */rc_two.txt: vector 2 asked for, but the file holds 2 (counted from 0)"

test read-2.11 {name without a header} -body {
    read_waveform [file join $scratch rc_two.txt] v(b)
} -returnCodes error -match glob -result "read_waveform: */rc_two.txt: vector 'v(b)' asked for by name, but the file has no header*"

test read-2.12 {unknown name} -body {
    read_waveform [file join $scratch rc_names.txt] v(out)
} -returnCodes error -match glob -result "read_waveform: */rc_names.txt: no vector 'v(out)', the file holds: v(a) v(b)"

test interpolate-1.1 {interpolation outside the record} -body {
    ::matramp::measure::values_at {0.0 1e-6 2e-6} {0.4 0.5 0.6} {1.5e-6 2.5e-6} test
} -returnCodes error -result "test: record covers 0.0 s to 2e-6 s, not 1.5e-6 s to 2.5e-6 s"

# inl_fit

test inl-1.1 {bow with its largest residual positive, at the top} -body {
    keys [inl_fit [sampled $bow_times {bowed $t 150e-6 40e-6}] 0.45 1.35] \
        inl_uv worst_uv worst_time start stop points
} -match near -result [list {116 1.16} {116 1.16} {47.5e-6 1e-12} {2.5e-6 1e-12} {47.5e-6 1e-12} $bow_points]

test inl-1.2 {bow with its largest residual negative, at the bottom} -body {
    keys [inl_fit [sampled $bow_times {bowed $t -150e-6 40e-6}] 0.45 1.35] \
        inl_uv worst_uv worst_time
} -match near -result {{116 1.16} {-116 1.16} {2.5e-6 1e-12}}

test inl-1.3 {slope and intercept of the best line} -body {
    keys [inl_fit [sampled $bow_times {bowed $t 150e-6 40e-6}] 0.45 1.35] slope intercept
} -match near -result [list [list [expr {2e4 - 4 * 40e-6 / (5 * 45e-6)}] 0.01] [list [expr {0.40 - 150e-6 * 2 / 3 + 40e-6 * 4 / 9}] 1e-7]]

test inl-1.4 {ramp after a reset from the top} -body {
    set wave [sampled [span 0 55e-6 50e-9] {
        piecewise $t {0 1.46 1e-6 1.46 1.2e-6 0.40 2e-6 0.40 55e-6 1.46}
    }]
    keys [inl_fit $wave 0.45 1.35] inl_uv slope start stop
} -match near -result {{0 1e-3} {2e4 1e-3} {4.5e-6 1e-12} {49.5e-6 1e-12}}

test inl-2.1 {ramp that stops short of the window} -body {
    inl_fit [sampled [span 0 50e-6 50e-9] {piecewise $t {0 0.40 45e-6 1.30 50e-6 1.30}}] 0.45 1.35
} -returnCodes error -match glob -result "inl_fit: ramp stops short of 1.35 V (it peaks at 1.3 V), so it does not cover the window 0.45 V to 1.35 V"

test inl-2.2 {ramp that starts inside the window} -body {
    inl_fit [sampled [span 0 50e-6 50e-9] {piecewise $t {0 0.60 40e-6 1.40 50e-6 1.40}}] 0.45 1.35
} -returnCodes error -result "inl_fit: ramp never falls below 0.45 V (it starts at 0.6 V), so it starts inside or above the window 0.45 V to 1.35 V"

test inl-2.3 {too few samples in the window} -body {
    inl_fit [sampled [span 0 50e-6 2.5e-6] {piecewise $t {0 0.40 50e-6 1.40}}] 0.45 1.35
} -returnCodes error -match glob -result "inl_fit: only 1? samples lie between 0.45 V and 1.35 V (from * s to * s), at least 50 are needed"

test inl-2.4 {time that does not increase} -body {
    inl_fit {{0 0.4} {1e-6 0.5} {1e-6 0.6}} 0.45 1.35
} -returnCodes error -result "inl_fit: wave: sample 2: time 1e-6 s does not increase (previous 1e-6 s)"

# slope_duration

test slope-1.1 {segment of 20 mV/us below a faster top} -body {
    slope_duration [sampled [span 0 44e-6 50e-9] {piecewise $t {0 0.40 20e-6 0.80 44e-6 1.40}}] 0.45 0.75
} -match near -result {{50 1e-6}}

test slope-1.2 {ramp of 22 mV/us} -body {
    slope_duration [sampled [span 0 50e-6 50e-9] {piecewise $t {0 0.40 50e-6 1.50}}] 0.45 0.75
} -match near -result [list [list [expr {1e6 / 22e3}] 1e-6]]

test slope-2.1 {ramp that stops short of the segment} -body {
    slope_duration [sampled [span 0 30e-6 50e-9] {piecewise $t {0 0.40 15e-6 0.70 30e-6 0.70}}] 0.45 0.75
} -returnCodes error -match glob -result "slope_duration: ramp stops short of 0.75 V *"

test slope-2.2 {ramp that starts inside the segment} -body {
    slope_duration [sampled [span 0 30e-6 50e-9] {piecewise $t {0 0.50 30e-6 1.10}}] 0.45 0.75
} -returnCodes error -match glob -result "slope_duration: ramp never falls below 0.45 V *"

# ripple_peak

set ripple_reference [sampled [span 0 53e-6 10e-9] {expr {0.40 + 2e4 * $t}}]
set ripple_times [span 3e-9 52.996e-6 7e-9]

test ripple-1.1 {larger ripple early} -body {
    keys [ripple_peak [sampled $ripple_times {rippled $t 1e-3 0.5e-3 0}] $ripple_reference 0.45 1.40] \
        ripple_mv time
} -match near -result {{1.0 0.01} {13.75e-6 11.25e-6}}

test ripple-1.2 {larger ripple late} -body {
    keys [ripple_peak [sampled $ripple_times {rippled $t 0.5e-3 1e-3 0}] $ripple_reference 0.45 1.40] \
        ripple_mv time
} -match near -result {{1.0 0.01} {37.5e-6 12.5e-6}}

test ripple-1.3 {negative offset counts by its size} -body {
    keys [ripple_peak [sampled $ripple_times {rippled $t 0.5e-3 0.5e-3 -1e-3}] $ripple_reference 0.45 1.40] \
        ripple_mv
} -match near -result {{1.5 0.015}}

test ripple-2.1 {wave that ends inside the window} -body {
    ripple_peak [sampled [span 0 30e-6 7e-9] {rippled $t 1e-3 1e-3 0}] $ripple_reference 0.45 1.40
} -returnCodes error -match glob -result "ripple_peak: wave covers 0.0 s to 3.*e-5 s, which does not hold the window * s to * s in which the reference lies between 0.45 V and 1.40 V"

test ripple-2.2 {reference that stops short of the window} -body {
    ripple_peak [sampled $ripple_times {rippled $t 1e-3 1e-3 0}] \
        [sampled [span 0 53e-6 10e-9] {piecewise $t {0 0.40 45e-6 1.30 53e-6 1.30}}] 0.45 1.40
} -returnCodes error -match glob -result "ripple_peak: reference: ramp stops short of 1.4 V *"

# settle_time

test settle-1.1 {falling approach} -body {
    settle_time [sampled $settle_times {settling $t 1e-6 1.40 0.40 150e-9}] 1e-6 2e-3
} -match near -result [list [list $settle_expected 2e-9]]

test settle-1.2 {rising approach} -body {
    settle_time [sampled $settle_times {settling $t 1e-6 0.40 1.40 150e-9}] 1e-6 2e-3
} -match near -result [list [list $settle_expected 2e-9]]

test settle-1.3 {start before the step} -body {
    settle_time [sampled $settle_times {settling $t 1e-6 1.40 0.40 150e-9}] 0.5e-6 2e-3
} -match near -result [list [list [expr {$settle_expected + 0.5e-6}] 2e-9]]

test settle-1.4 {late excursion above the band} -body {
    settle_time [sampled $settle_times {settling $t 1e-6 1.40 0.40 150e-9 {2e-6 -8e-3 3e-6 5e-3}}] 1e-6 2e-3
} -match near -result {{2.106e-6 1e-9}}

test settle-1.5 {late excursion below the band} -body {
    settle_time [sampled $settle_times {settling $t 1e-6 1.40 0.40 150e-9 {2e-6 8e-3 3e-6 -5e-3}}] 1e-6 2e-3
} -match near -result {{2.106e-6 1e-9}}

test settle-1.6 {wave inside the band from the start} -body {
    settle_time [sampled $settle_times {expr {0.9 + 1e-4 * sin(1e7 * $t)}}] 1e-6 2e-3
} -result 0.0

test settle-2.1 {record too short to show a final value} -body {
    settle_time [sampled [span 0 1.8e-6 2e-9] {settling $t 1e-6 1.40 0.40 150e-9}] 1e-6 2e-3
} -returnCodes error -match glob -result "settle_time: record too short to show a final value: *inside the last 10% of the record from 1e-6 s to 1.8*e-6 s"

test settle-2.2 {start after the record} -body {
    settle_time [sampled $settle_times {settling $t 1e-6 1.40 0.40 150e-9}] 7e-6 2e-3
} -returnCodes error -match glob -result "settle_time: start 7e-6 s lies outside the record (0.0 s to 6*e-6 s)"

test settle-2.3 {start before the record} -body {
    settle_time [sampled $settle_times {settling $t 1e-6 1.40 0.40 150e-9}] -1e-6 2e-3
} -returnCodes error -match glob -result "settle_time: start -1e-6 s lies outside the record (0.0 s to 6*e-6 s)"

test settle-2.4 {tolerance of zero} -body {
    settle_time [sampled $settle_times {settling $t 1e-6 1.40 0.40 150e-9}] 1e-6 0
} -returnCodes error -result "settle_time: tolerance 0.0 V is not positive"

# trim_pick

# Iu (100 + code) with Iu = 1.52 nA meets 20 mV/us at 10 pF for 131.58 units, so
# code 31 (131 units) is held and 32 (132 units) is too fast
test trim-1.1 {nominal table at 10 pF} -body {
    list [trim_pick [unit_currents] 10e-12] [trim_pick [unit_currents] 10e-12 20000 1]
} -result {31 30}

test trim-1.2 {high and low capacitance} -body {
    list [trim_pick [unit_currents] 11.3e-12] [trim_pick [unit_currents] 8.8e-12] \
        [trim_pick [unit_currents] 8.8e-12 20000 1]
} -result {48 15 14}

test trim-1.3 {capacitance half and twice} -body {
    list [trim_pick [unit_currents] 5e-12] [trim_pick [unit_currents] 20e-12]
} -result {0 63}

test trim-1.4 {other target slope} -body {
    trim_pick [unit_currents] 10e-12 22000
} -result 44

# bit 5 three units short puts code 32 (129 units) below code 31 (131 units), so
# the search keeps bit 5 and then finds 34 (131 units) before 35 (132 units)
test trim-1.5 {non-monotonic step at bit 5} -body {
    trim_pick [unit_currents {expr {1.52e-9 * (100 + $code - 3 * ($code >> 5))}}] 10e-12
} -result 34

# code 40 alone is slow enough, but the search has left bit 5 clear by then
test trim-1.6 {slow outlier above the held code} -body {
    set currents [unit_currents]
    lset currents 40 [expr {1.52e-9 * 120}]
    trim_pick $currents 10e-12
} -result 31

# a power-of-two capacitance makes the slope of code 32 exactly the target
test trim-1.7 {slope equal to the target keeps the bit} -body {
    set capacitance [expr {2.0 ** -36}]
    set currents [unit_currents {expr {20000 * (2.0 ** -36) * (100 + $code) / 132.0}}]
    lset currents 32 [expr {20000 * $capacitance}]
    trim_pick $currents $capacitance
} -result 32

test trim-2.1 {63 currents} -body {
    trim_pick [lrange [unit_currents] 0 62] 10e-12
} -returnCodes error -result "trim_pick: 63 currents given, one for each of the 64 codes is needed"

test trim-2.2 {negative current} -body {
    trim_pick [lreplace [unit_currents] 7 7 -1e-7] 10e-12
} -returnCodes error -result "trim_pick: current '-1e-7' of code 7 is not a positive number of amperes"

test trim-2.3 {current that is not a number} -body {
    trim_pick [lreplace [unit_currents] 9 9 abc] 10e-12
} -returnCodes error -result "trim_pick: current 'abc' of code 9 is not a positive number of amperes"

test trim-2.4 {capacitance of zero} -body {
    trim_pick [unit_currents] 0
} -returnCodes error -result "trim_pick: capacitance '0' is not a positive number of farads"

test trim-2.5 {loaded flag that is not a boolean} -body {
    trim_pick [unit_currents] 10e-12 20000 maybe
} -returnCodes error -result "trim_pick: loaded 'maybe' is not a boolean"

# ripple_worst

# a ramp of 20 mV/us from 0.40 V with a sine of the given amplitude, frequency
# and phase in degrees, and a constant shift
proc phased {t amplitude frequency phase {shift 0}} {
    expr {0.40 + 2e4 * $t + $shift + $amplitude * sin(2 * $::pi * $frequency * $t + $phase * $::pi / 180.0)}
}

set worst_reference [sampled [span 0 53e-6 5e-9] {phased $t 0 1e6 0}]
set worst_times [span 2e-9 52.99e-6 20e-9]

test worst-1.1 {larger sine at 90 degrees} -body {
    set waves [dict create \
        0 [sampled $worst_times {phased $t 0.5e-3 1e6 0}] \
        90 [sampled $worst_times {phased $t 1e-3 1e6 90}]]
    keys [ripple_worst $worst_reference $waves 0.45 1.35] ripple_mv label
} -match near -result {{1.0 0.015} 90}

test worst-1.2 {the same two, other order} -body {
    set waves [dict create \
        90 [sampled $worst_times {phased $t 1e-3 1e6 90}] \
        0 [sampled $worst_times {phased $t 0.5e-3 1e6 0}]]
    keys [ripple_worst $worst_reference $waves 0.45 1.35] ripple_mv label
} -match near -result {{1.0 0.015} 90}

test worst-1.3 {a shift adds to the sine, whatever its sign} -body {
    set waves [dict create \
        0 [sampled $worst_times {phased $t 1e-3 1e6 0 0.3e-3}] \
        180 [sampled $worst_times {phased $t 1e-3 1e6 180 -0.5e-3}]]
    set worst [ripple_worst $worst_reference $waves 0.45 1.35]
    concat [keys $worst ripple_mv label] [dict values [dict get $worst peaks]]
} -match near -result {{1.5 0.015} 180 {1.3 0.015} {1.5 0.015}}

test worst-1.4 {2 mV at 10 MHz, 20 points a period} -body {
    set waves [dict create 270 [sampled [span 1e-9 52.99e-6 5e-9] {phased $t 2e-3 10e6 270}]]
    keys [ripple_worst $worst_reference $waves 0.45 1.35] ripple_mv
} -match near -result {{2.0 0.05}}

test worst-1.5 {a wave equal to its reference} -body {
    keys [ripple_worst $worst_reference [dict create 0 $worst_reference] 0.45 1.35] ripple_mv
} -match near -result {{0 1e-9}}

test worst-2.1 {no waves} -body {
    ripple_worst $worst_reference {} 0.45 1.35
} -returnCodes error -result "ripple_worst: no waves to judge"

test worst-2.2 {wave that ends inside the window} -body {
    set waves [dict create \
        0 [sampled $worst_times {phased $t 1e-3 1e6 0}] \
        90 [sampled [span 0 40e-6 20e-9] {phased $t 1e-3 1e6 90}]]
    ripple_worst $worst_reference $waves 0.45 1.35
} -returnCodes error -match glob -result "ripple_worst: 90: ripple_peak: wave covers 0.0 s to 4*e-5 s, *"

test worst-2.3 {reference that stops short of the window} -body {
    ripple_worst [sampled [span 0 53e-6 5e-9] {expr {min(1.30, [phased $t 0 1e6 0])}}] \
        [dict create 0 [sampled $worst_times {phased $t 1e-3 1e6 0}]] 0.45 1.35
} -returnCodes error -match glob -result "ripple_worst: 0: ripple_peak: reference: ramp stops short of 1.35 V *"

test worst-2.4 {garbled sample} -body {
    set wave [lreplace [sampled $worst_times {phased $t 1e-3 1e6 0}] 100 100 {2.002e-6 0.44x}]
    ripple_worst $worst_reference [dict create 0 $wave] 0.45 1.35
} -returnCodes error -result "ripple_worst: 0: ripple_peak: wave: sample 100 '2.002e-6 0.44x' is not a pair of numbers"

test worst-2.5 {label without its wave} -body {
    ripple_worst $worst_reference [list 0 $worst_reference 90] 0.45 1.35
} -returnCodes error -result "ripple_worst: waves are not pairs of a label and a wave"

# clock, trial ramp and tap crossings

# trapezoid clock of 2 ns edges with its first rise from 0.25 us, crossing 0.9 V
# 1 ns into each edge
proc clock_wave {t period} {
    if {$t < 0.25e-6} {
        return 0.0
    }
    set phase [expr {fmod($t - 0.25e-6, $period)}]
    set fall [expr {$period / 2}]
    piecewise $phase [list 0.0 0.0 2e-9 1.8 $fall 1.8 [expr {$fall + 2e-9}] 0.0 $period 0.0]
}

set clock_times [span 0 45e-6 3e-9]
set clock_2mhz [sampled $clock_times {clock_wave $t 0.5e-6}]

# 20 mV/us from 2 us, through 0.45 V at 4.5 us and 1.15 V at 39.5 us, so the
# rising edges from 4.751 us to 39.251 us fall between the crossings
set trial_ramp [sampled [span 0 45e-6 20e-9] {piecewise $t {0 0.40 2e-6 0.40 45e-6 1.26}}]

test edges-1.1 {edges between the tap crossings of a trial ramp} -body {
    set low [first_crossing $trial_ramp 0.45 0]
    set high [first_crossing $trial_ramp 1.15 $low]
    list $low $high [count_edges $clock_2mhz 0.9 $low $high]
} -match near -result {{4.5e-6 1e-12} {39.5e-6 1e-12} 70}

test edges-1.2 {clocks of half and twice the frequency} -body {
    list [count_edges [sampled $clock_times {clock_wave $t 1e-6}] 0.9 4.5e-6 39.5e-6] \
        [count_edges [sampled $clock_times {clock_wave $t 0.25e-6}] 0.9 4.5e-6 39.5e-6]
} -result {35 140}

# a window that holds one rising edge more than falling ones, and one that
# holds one less
test edges-1.3 {rising edges only} -body {
    list [count_edges $clock_2mhz 0.9 0.6e-6 2.3e-6] [count_edges $clock_2mhz 0.9 0.4e-6 2.1e-6]
} -result {4 3}

# samples on the threshold put the rising edges exactly at 1.5 us and 4.5 us
test edges-1.4 {edge at stop counts, edge at start does not} -body {
    set wave {{0 0} {1e-6 0} {1.5e-6 0.9} {2e-6 1.8} {3e-6 1.8} {3.5e-6 0} {4e-6 0} {4.5e-6 0.9} {5e-6 1.8}}
    list [count_edges $wave 0.9 1.5e-6 4.5e-6] [count_edges $wave 0.9 1.4e-6 4.5e-6] \
        [count_edges $wave 0.9 1.5e-6 4.4e-6]
} -result {1 2 0}

test edges-2.1 {clock stuck low} -body {
    count_edges [sampled $clock_times {expr {0.0}}] 0.9 4.5e-6 39.5e-6
} -returnCodes error -result "count_edges: wave stays between 0.0 V and 0.0 V, so it never crosses the threshold 0.9 V"

test edges-2.2 {empty clock} -body {
    count_edges {} 0.9 4.5e-6 39.5e-6
} -returnCodes error -result "count_edges: wave: 0 samples, a waveform needs at least 2"

test edges-2.3 {garbled clock} -body {
    count_edges [lreplace $clock_2mhz 10 10 {3e-8 abc}] 0.9 4.5e-6 39.5e-6
} -returnCodes error -result "count_edges: wave: sample 10 '3e-8 abc' is not a pair of numbers"

test edges-2.4 {missing clock file} -body {
    count_edges [read_waveform [file join $cases no_such_clock.txt]] 0.9 4.5e-6 39.5e-6
} -returnCodes error -match glob -result "read_waveform: */no_such_clock.txt: no such file"

test edges-2.5 {window beyond the record} -body {
    count_edges $clock_2mhz 0.9 4.5e-6 50e-6
} -returnCodes error -match glob -result "count_edges: stop 5*e-5 s lies outside the record (0.0 s to 4.5*e-5 s)"

test edges-2.6 {window backwards} -body {
    count_edges $clock_2mhz 0.9 39.5e-6 4.5e-6
} -returnCodes error -result "count_edges: start 3.95e-5 s is not before stop 4.5e-6 s"

test crossing-1.1 {falling crossing after a time} -body {
    set wave [sampled [span 0 10e-6 10e-9] {piecewise $t {0 0 2e-6 1 4e-6 0 6e-6 1 8e-6 0}}]
    list [first_crossing $wave 0.25 0] [first_crossing $wave 0.25 1e-6] \
        [first_crossing $wave 0.25 0 fall] [first_crossing $wave 0.25 4e-6 fall]
} -match near -result {{0.5e-6 1e-12} {4.5e-6 1e-12} {3.5e-6 1e-12} {7.5e-6 1e-12}}

test crossing-2.1 {no crossing after the time} -body {
    first_crossing $trial_ramp 1.30 0
} -returnCodes error -result "first_crossing: wave does not rise through 1.3 V after 0.0 s (it stays between 0.4 V and 1.26 V)"

test crossing-2.2 {wave above the level from the start} -body {
    first_crossing $trial_ramp 0.30 0
} -returnCodes error -match glob -result "first_crossing: wave does not rise through 0.3 V after 0.0 s *"

test crossing-2.3 {direction that is not rise or fall} -body {
    first_crossing $trial_ramp 0.45 0 up
} -returnCodes error -result "first_crossing: direction 'up' is neither rise nor fall"

test crossing-2.4 {garbled level} -body {
    first_crossing $trial_ramp 0x1 0
} -returnCodes error -result "first_crossing: level '0x1' is not a number"

test crossing-2.5 {empty wave} -body {
    first_crossing {} 0.45 0
} -returnCodes error -result "first_crossing: wave: 0 samples, a waveform needs at least 2"

# wave_stats

test stats-1.1 {triangle with interpolated ends} -body {
    set wave [sampled [span 0 4e-6 0.3e-6] {piecewise $t {0 0.2 1.2e-6 1.4 2.4e-6 0.2 4e-6 0.2}}]
    keys [wave_stats $wave 0.6e-6 1.8e-6] low high span mean
} -match near -result {{0.8 1e-12} {1.4 1e-12} {0.6 1e-12} {1.1 1e-12}}

test stats-1.2 {low before high and high before low} -body {
    list [keys [wave_stats {{0 0.3} {1e-6 1.2} {2e-6 0.5}} 0 2e-6] low high] \
        [keys [wave_stats {{0 1.2} {1e-6 0.3} {2e-6 0.5}} 0 2e-6] low high]
} -result {{0.3 1.2} {0.3 1.2}}

test stats-2.1 {window beyond the record} -body {
    wave_stats $trial_ramp -1e-6 5e-6
} -returnCodes error -match glob -result "wave_stats: start -1e-6 s lies outside the record *"

test stats-2.2 {garbled wave} -body {
    wave_stats {{0 0.4} {1e-6 nan}} 0 1e-6
} -returnCodes error -result "wave_stats: wave: sample 1 '1e-6 nan' is not a pair of numbers"

# decision_check

proc decision {args} {
    set levels [dict merge {trial 70 verify 70 bit0 1 done 1 fault 0 edges 70} $args]
    keys [decision_check $levels] ok reason
}

test decision-1.1 {kept bit and counts that agree} -body {
    list [decision] [decision trial 69 bit0 0 edges 69]
} -result {{1 {}} {1 {}}}

test decision-1.2 {trial count one edge off, both ways} -body {
    list [lindex [decision edges 71] 0] [lindex [decision edges 69] 0] \
        [lindex [decision trial 69 bit0 0 edges 70] 0]
} -result {1 1 1}

test decision-1.3 {trial count two edges off, both ways} -body {
    list [decision edges 72] [lindex [decision edges 68] 0]
} -result {{0 {trial count 70 is more than 1 away from the 72 clock edges between the tap crossings}} 0}

test decision-1.4 {bit 0 that disagrees with its count, both ways} -body {
    list [decision bit0 0] [decision trial 69 bit0 1 edges 69]
} -result {{0 {bit 0 is 0 after a trial count of 70}} {0 {bit 0 is 1 after a trial count of 69}}}

test decision-1.5 {verify count at and beyond its window} -body {
    list [lindex [decision verify 69] 0] [lindex [decision verify 71] 0] \
        [decision verify 68] [lindex [decision verify 72] 0]
} -result {1 1 {0 {verify count 68 lies outside 69 to 71}} 0}

test decision-1.6 {count of 2 with CAL_FAULT high} -body {
    decision trial 2 verify 2 bit0 0 fault 1 edges 2
} -result {0 {CAL_FAULT is high at the end}}

test decision-1.7 {search not done} -body {
    decision done 0
} -result {0 {CAL_DONE is low at the end}}

test decision-2.1 {missing item} -body {
    decision_check {trial 70 verify 70 bit0 1 done 1 fault 0}
} -returnCodes error -result "decision_check: no edges given"

test decision-2.2 {garbled count} -body {
    decision_check {trial 7O verify 70 bit0 1 done 1 fault 0 edges 70}
} -returnCodes error -result "decision_check: trial '7O' is not a count"

test decision-2.3 {level that is not a bit} -body {
    decision_check {trial 70 verify 70 bit0 1.8 done 1 fault 0 edges 70}
} -returnCodes error -result "decision_check: bit0 '1.8' is neither 0 nor 1"

test decision-2.4 {unknown item} -body {
    decision_check {trial 70 verify 70 bit0 1 done 1 fault 0 edges 70 code 28}
} -returnCodes error -result "decision_check: unknown item 'code', the items are: trial verify bit0 done fault edges"

test decision-2.5 {odd list} -body {
    decision_check {trial 70 verify}
} -returnCodes error -result "decision_check: 'trial 70 verify' is not a list of names and values"

# recovery_tau

# a kick of 200 mV at 1 us on a ramp of 20 mV/us, recovering with tau, and the
# acquisition ending at 2 us, long enough for no residual to show
proc kicked {t tau {slope 2e4}} {
    set value [expr {1.35 + $slope * ($t - 2e-6)}]
    if {$t > 1e-6} {
        set value [expr {$value - 0.2 * exp(-($t - 1e-6) / $tau)}]
    }
    return $value
}

set kick_times [span 0.9e-6 2.1e-6 1e-9]

test tau-1.1 {exponential on a level} -body {
    set wave [sampled $kick_times {kicked $t 40e-9 0}]
    keys [recovery_tau $wave 1e-6 2e-6] tau early_deficit late_deficit
} -match near -result {{40e-9 1e-12} {0.121306 1e-6} {0.044626 1e-6}}

test tau-1.2 {exponential on the ramp, slope given} -body {
    set wave [sampled $kick_times {kicked $t 40e-9}]
    keys [recovery_tau $wave 1e-6 2e-6 20e-9 60e-9 2e4] tau
} -match near -result {{40e-9 1e-12}}

test tau-1.3 {twice the time constant reads twice} -body {
    set wave [sampled $kick_times {kicked $t 80e-9}]
    keys [recovery_tau $wave 1e-6 2e-6 20e-9 60e-9 2e4] tau
} -match near -result {{80e-9 1e-11}}

test tau-1.4 {ramp left in the deficit reads long} -body {
    set wave [sampled $kick_times {kicked $t 40e-9}]
    expr {[dict get [recovery_tau $wave 1e-6 2e-6] tau] > 41e-9}
} -result 1

test tau-1.5 {kick upwards, other instants} -body {
    set wave [sampled $kick_times {expr {1.35 + 0.1 * ($t > 1e-6 ? exp(-($t - 1e-6) / 30e-9) : 0)}}]
    keys [recovery_tau $wave 1e-6 2e-6 10e-9 50e-9] tau
} -match near -result {{30e-9 1e-12}}

test tau-2.1 {deficit that holds} -body {
    set wave [sampled $kick_times {expr {$t > 1e-6 && $t < 1.5e-6 ? 1.3 : 1.35}}]
    recovery_tau $wave 1e-6 2e-6
} -returnCodes error -match glob -result "recovery_tau: deficit of 0.05* V at 1.02e-6 s and 0.05* V at 1.06e-6 s does not decay"

test tau-2.2 {deficit that grows} -body {
    set wave [sampled $kick_times {piecewise $t {0 1.35 1e-6 1.35 1.02e-6 1.30 1.06e-6 1.25 1.1e-6 1.35 3e-6 1.35}}]
    recovery_tau $wave 1e-6 2e-6
} -returnCodes error -match glob -result "recovery_tau: deficit of 0.05* V at 1.02e-6 s and 0.1* V at 1.06e-6 s does not decay"

test tau-2.3 {wave already settled} -body {
    recovery_tau [sampled $kick_times {expr {1.35}}] 1e-6 2e-6
} -returnCodes error -match glob -result "recovery_tau: deficit of 0.0 V at * does not decay"

test tau-2.4 {overshoot at the second instant} -body {
    set wave [sampled $kick_times {piecewise $t {0 1.35 1e-6 1.35 1.02e-6 1.30 1.06e-6 1.36 1.1e-6 1.35 3e-6 1.35}}]
    recovery_tau $wave 1e-6 2e-6
} -returnCodes error -match glob -result "recovery_tau: deficit of 0.05* V at 1.02e-6 s and -0.01* V at 1.06e-6 s does not decay"

test tau-2.5 {record that ends before the acquisition} -body {
    recovery_tau [sampled [span 0.9e-6 1.5e-6 1e-9] {kicked $t 40e-9}] 1e-6 2e-6
} -returnCodes error -match glob -result "recovery_tau: end 2e-6 s lies outside the record (9*e-7 s to 1.5*e-6 s)"

test tau-2.6 {record that starts after the switch closes} -body {
    recovery_tau [sampled [span 1.01e-6 2.1e-6 1e-9] {kicked $t 40e-9}] 1e-6 2e-6
} -returnCodes error -match glob -result "recovery_tau: closed 1e-6 s lies outside the record *"

test tau-2.7 {second instant past the end} -body {
    recovery_tau [sampled $kick_times {kicked $t 40e-9}] 1e-6 1.05e-6
} -returnCodes error -result "recovery_tau: second instant 1.06e-6 s is not before the end 1.05e-6 s"

test tau-2.8 {instants out of order} -body {
    recovery_tau [sampled $kick_times {kicked $t 40e-9}] 1e-6 2e-6 60e-9 20e-9
} -returnCodes error -result "recovery_tau: instants 6e-8 s and 2e-8 s after closing do not follow each other after 0"

test tau-2.9 {garbled slope} -body {
    recovery_tau [sampled $kick_times {kicked $t 40e-9}] 1e-6 2e-6 20e-9 60e-9 fast
} -returnCodes error -result "recovery_tau: slope 'fast' is not a number"

# histograms

# hits of a ramp x = start + k step (in LSB) through a quantizer, k = 0 .. count - 1
proc ramp_hits {codes start step count {quantizer {x {expr {int(floor($x))}}}}} {
    set hits [lrepeat $codes 0]
    for {set k 0} {$k < $count} {incr k} {
        set code [apply $quantizer [expr {$start + $k * $step}]]
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    return $hits
}

proc write_rows {name rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $rows
    close $channel
    return $path
}

proc histogram_rows {hits} {
    set rows ""
    set code 0
    foreach value $hits {
        append rows "$code $value\n"
        incr code
    }
    return $rows
}

# 1/step = 20 + (sqrt(5) - 1)/2 in LSB, so the clock is incommensurate with the
# ramp and a code crossed whole gets 20 or 21 hits
set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
set ideal_step [expr {1.0 / (20.0 + $golden)}]
set ideal_start 100.3
set ideal_count 80000
set ideal_hits [ramp_hits 4096 $ideal_start $ideal_step $ideal_count]

# highest code hit, and the hits of the judged codes 101 .. top - 1 from the
# closed form
set ideal_top [expr {int(floor($ideal_start + ($ideal_count - 1) * $ideal_step))}]
set ideal_total [expr {int(ceil(($ideal_top - $ideal_start) / $ideal_step)) - int(ceil((101 - $ideal_start) / $ideal_step))}]
set ideal_mean [expr {double($ideal_total) / ($ideal_top - 101)}]

# ramps of exactly 16 samples a code, which binary floating point holds exactly
set exact_step 0.0625
set exact_start 100.03125
set exact_count [expr {16 * 3800}]

test histogram-1.1 {ideal quantizer: judged range and exact hits} -body {
    set result [histogram_dnl $ideal_hits]
    set judged [lrange $ideal_hits 101 [expr {$ideal_top - 1}]]
    list [keys $result first last min_hits] [lsort -unique -integer $judged] \
        [expr {[tcl::mathop::+ {*}$judged] == $ideal_total}] [tcl::mathop::+ {*}$ideal_hits]
} -result [list [list 101 [expr {$ideal_top - 1}] 20] {20 21} 1 80000]

test histogram-1.2 {ideal quantizer: DNL near 0, worst on a code of 20 hits} -body {
    set result [histogram_dnl $ideal_hits]
    list {*}[keys $result mean_hits worst_dnl dnl_lsb] [lindex $ideal_hits [dict get $result worst_code]] \
        [expr {[llength [dict get $result widths]] == $ideal_top - 101}] [llength [dict get $result misses]]
} -match near -result [list [list $ideal_mean 1e-9] [list [expr {20 / $ideal_mean - 1}] 1e-12] \
    [list [expr {1 - 20 / $ideal_mean}] 1e-12] 20 1 0]

test histogram-1.3 {code 2000 twice as wide} -body {
    set hits [ramp_hits 4096 $exact_start $exact_step $exact_count \
        {x {expr {$x < 2000 ? int(floor($x)) : $x < 2002 ? 2000 : int(floor($x)) - 1}}}]
    set result [histogram_dnl $hits]
    set dnl [dict get $result dnl]
    set first [dict get $result first]
    set count [expr {[dict get $result last] - $first + 1}]
    list {*}[lrange $hits 1999 2001] $count {*}[lmap code {1999 2000 2001} {lindex $dnl $code-$first}] \
        {*}[keys $result worst_code min_hits]
} -match near -result [list 16 32 16 3797 [list [expr {-1.0 / 3798}] 1e-12] [list [expr {3796.0 / 3798}] 1e-12] \
    [list [expr {-1.0 / 3798}] 1e-12] 2000 16]

test histogram-1.4 {missing code 2000} -body {
    set hits [ramp_hits 4096 $exact_start $exact_step $exact_count \
        {x {expr {$x < 2000 ? int(floor($x)) : int(floor($x)) + 1}}}]
    set result [histogram_dnl $hits]
    set dnl [dict get $result dnl]
    set first [dict get $result first]
    list {*}[lrange $hits 1999 2001] {*}[lmap code {1999 2000 2001} {lindex $dnl $code-$first}] \
        {*}[keys $result worst_dnl worst_code min_hits min_code missing misses]
} -match near -result [list 16 0 16 [list [expr {1.0 / 3798}] 1e-12] {-1.0 1e-12} [list [expr {1.0 / 3798}] 1e-12] \
    {-1.0 1e-12} 2000 0 2000 2000 2000]

test histogram-1.5 {missing code beside a partial end code} -body {
    keys [histogram_dnl {0 5 0 10 10 10 3 0}] first last missing min_hits
} -result {2 5 2 0}

test histogram-2.1 {worst DNL negative, in both orders} -body {
    set hits {5 10 12 10 7 10 3}
    list {*}[keys [histogram_dnl $hits] worst_code worst_dnl min_hits min_code] \
        {*}[keys [histogram_dnl [lreverse $hits]] worst_code worst_dnl min_hits min_code]
} -match near -result {4 {-0.285714 1e-6} 7 4 2 {-0.285714 1e-6} 7 2}

test histogram-2.2 {worst DNL positive, in both orders} -body {
    set hits {5 10 14 10 7 10 3}
    list {*}[keys [histogram_dnl $hits] worst_code worst_dnl dnl_lsb] \
        {*}[keys [histogram_dnl [lreverse $hits]] worst_code worst_dnl dnl_lsb]
} -match near -result {2 {0.372549 1e-6} {0.372549 1e-6} 4 {0.372549 1e-6} {0.372549 1e-6}}

test histogram-2.3 {codes beyond a DNL limit or under the fewest hits} -body {
    set hits {5 10 14 10 7 10 3}
    list [dict get [histogram_dnl $hits 0.3] misses] [dict get [histogram_dnl $hits "" 8] misses] \
        [dict get [histogram_dnl $hits 0.35 8] misses] [dict get [histogram_dnl $hits 0.5 7] misses]
} -result {{2 4} 4 {2 4} {}}

test histogram-2.4 {counts with leading zeros are decimal} -body {
    keys [histogram_dnl {5 010 012 010 3}] mean_hits min_hits
} -match near -result {{10.666667 1e-6} 10}

test histogram-2.5 {hits that are not counts} -body {
    histogram_dnl {5 10 -2 10 3}
} -returnCodes error -result "histogram_dnl: hits '-2' of code 2 are not a whole number"

test histogram-2.6 {ramp that covers too few codes} -body {
    histogram_dnl {0 0 7 9 0}
} -returnCodes error -result "histogram_dnl: the ramp hits codes 2 to 3 only, which leaves fewer than 2 codes between the partial end codes"

test histogram-2.7 {no hits at all} -body {
    histogram_dnl {0 0 0 0}
} -returnCodes error -result "histogram_dnl: no code has any hits"

test histogram-2.8 {DNL limit that is not a number} -body {
    histogram_dnl {5 10 12 10 3} 0.5O
} -returnCodes error -result "histogram_dnl: DNL limit '0.5O' is not a number"

# read_histogram

test histogram-3.1 {file of 4096 rows read back} -body {
    set path [write_rows ideal.txt [histogram_rows $ideal_hits]]
    expr {[read_histogram $path] eq $ideal_hits}
} -result 1

test histogram-3.2 {rows in any order, blank lines skipped} -body {
    read_histogram [write_rows shuffled.txt "2 7\n\n0 1\n  3   0\n1 12\n"] 4
} -result {1 12 7 0}

test histogram-4.1 {empty file} -body {
    read_histogram [file join $cases empty.txt]
} -returnCodes error -match glob -result "read_histogram: */empty.txt: file is empty"

test histogram-4.2 {garbled count} -body {
    read_histogram [write_rows garbled.txt "0 3\n1 1O\n2 4\n3 0\n"] 4
} -returnCodes error -match glob -result "read_histogram: */garbled.txt: line 2: count '1O' of code 1 is not a whole number"

test histogram-4.3 {count that is not an integer} -body {
    read_histogram [write_rows fraction.txt "0 3\n1 4.5\n2 4\n3 0\n"] 4
} -returnCodes error -match glob -result "read_histogram: */fraction.txt: line 2: count '4.5' of code 1 is not a whole number"

test histogram-4.4 {negative count} -body {
    read_histogram [write_rows negative.txt "0 3\n1 4\n2 -4\n3 0\n"] 4
} -returnCodes error -match glob -result "read_histogram: */negative.txt: line 3: code 2 has a negative count -4"

test histogram-4.5 {missing code} -body {
    read_histogram [write_rows missing.txt [histogram_rows [lrepeat 4095 9]]]
} -returnCodes error -match glob -result "read_histogram: */missing.txt: 1 of 4096 codes have no row: 4095"

test histogram-4.6 {repeated code} -body {
    read_histogram [write_rows repeated.txt "0 3\n1 4\n2 4\n1 5\n3 0\n"] 4
} -returnCodes error -match glob -result "read_histogram: */repeated.txt: line 4: code 1 is repeated"

test histogram-4.7 {row with a third field} -body {
    read_histogram [write_rows three.txt "0 3\n1 4 4\n2 4\n3 0\n"] 4
} -returnCodes error -match glob -result "read_histogram: */three.txt: line 2 has 3 fields, a row is a code and its hits"

test histogram-4.8 {code beyond 12 bits} -body {
    read_histogram [write_rows beyond.txt "[histogram_rows [lrepeat 4096 9]]4096 9\n"]
} -returnCodes error -match glob -result "read_histogram: */beyond.txt: line 4097: code 4096 lies outside 0 to 4095"

test histogram-4.9 {garbled code} -body {
    read_histogram [write_rows code.txt "0 3\n1 4\nx2 4\n3 0\n"] 4
} -returnCodes error -match glob -result "read_histogram: */code.txt: line 3: code 'x2' is not a whole number"

test histogram-4.10 {missing file} -body {
    read_histogram [file join $cases no_such_histogram.txt]
} -returnCodes error -match glob -result "read_histogram: */no_such_histogram.txt: no such file"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
