package require Tcl 8.6
package require math::statistics

namespace eval ::matramp::measure {
    namespace export read_waveform inl_fit ripple_peak ripple_worst settle_time slope_duration trim_pick \
        first_crossing count_edges wave_stats decision_check recovery_tau read_histogram histogram_dnl

    # fewest raw samples that a window must hold
    variable minimum_points 50

    # fewest points of the grid that a line is fitted on
    variable grid_points 5000

    # decimal numbers only, because Tcl would also take hex, NaN and Inf
    variable pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# checked numbers

proc ::matramp::measure::number {text} {
    variable pattern
    if {![regexp $pattern $text] || [scan $text %g value] != 1 || !(abs($value) < 1e300)} {
        return ""
    }
    return $value
}

proc ::matramp::measure::argument {text name where} {
    set value [number $text]
    if {$value eq ""} {
        error "$where: $name '$text' is not a number"
    }
    return $value
}

proc ::matramp::measure::samples {wave where} {
    set times {}
    set values {}
    set index 0
    foreach sample $wave {
        if {[catch {llength $sample} size] || $size != 2} {
            error "$where: sample $index is '$sample', not a pair of time and value"
        }
        set time [number [lindex $sample 0]]
        set value [number [lindex $sample 1]]
        if {$time eq "" || $value eq ""} {
            error "$where: sample $index '$sample' is not a pair of numbers"
        }
        if {$index && $time <= [lindex $times end]} {
            error "$where: sample $index: time $time s does not increase (previous [lindex $times end] s)"
        }
        lappend times $time
        lappend values $value
        incr index
    }
    if {$index < 2} {
        error "$where: $index samples, a waveform needs at least 2"
    }
    return [list $times $values]
}

# interpolation

proc ::matramp::measure::crossing {time0 value0 time1 value1 level} {
    expr {$time0 + ($level - $value0) / ($value1 - $value0) * ($time1 - $time0)}
}

# tcllib's interp-linear holds the end value outside its table and searches the
# table on every call, so the record is walked once here and a time outside it
# is an error
proc ::matramp::measure::values_at {times values targets where} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {[lindex $targets 0] < $first || [lindex $targets end] > $last} {
        error "$where: record covers $first s to $last s, not [lindex $targets 0] s to [lindex $targets end] s"
    }

    set result {}
    set index 0
    set limit [expr {[llength $times] - 2}]
    foreach target $targets {
        while {$index < $limit && [lindex $times $index+1] < $target} {
            incr index
        }
        set time0 [lindex $times $index]
        set time1 [lindex $times $index+1]
        set value0 [lindex $values $index]
        set value1 [lindex $values $index+1]
        lappend result [expr {$value0 + ($value1 - $value0) * ($target - $time0) / ($time1 - $time0)}]
    }
    return $result
}

# ramp window

proc ::matramp::measure::window_record {times values low high where} {
    variable minimum_points

    set low [argument $low low $where]
    set high [argument $high high $where]
    if {!($low < $high)} {
        error "$where: window $low V to $high V is empty"
    }
    set count [llength $values]

    # below the window first
    set below -1
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $values $index] < $low} {
            set below $index
            break
        }
    }
    if {$below < 0} {
        error "$where: ramp never falls below $low V (it starts at [lindex $values 0] V), so it starts inside or above the window $low V to $high V"
    }

    # then the top of the window
    set top -1
    set peak [lindex $values $below]
    for {set index $below} {$index < $count} {incr index} {
        set value [lindex $values $index]
        if {$value >= $high} {
            set top $index
            break
        }
        set peak [expr {max($peak, $value)}]
    }
    if {$top < 0} {
        error "$where: ramp stops short of $high V (it peaks at $peak V), so it does not cover the window $low V to $high V"
    }

    # last sample below the window before the top
    set bottom $below
    for {set index [expr {$top - 1}]} {$index > $below} {incr index -1} {
        if {[lindex $values $index] < $low} {
            set bottom $index
            break
        }
    }

    set points [expr {$top - $bottom - 1}]
    set start [crossing [lindex $times $bottom] [lindex $values $bottom] \
        [lindex $times $bottom+1] [lindex $values $bottom+1] $low]
    set stop [crossing [lindex $times $top-1] [lindex $values $top-1] \
        [lindex $times $top] [lindex $values $top] $high]
    if {$points < $minimum_points} {
        error "$where: only $points samples lie between $low V and $high V (from $start s to $stop s), at least $minimum_points are needed"
    }

    # window edges join the raw samples only where rounding keeps time increasing
    set window_times [lrange $times $bottom+1 $top-1]
    set window_values [lrange $values $bottom+1 $top-1]
    if {$start < [lindex $window_times 0]} {
        set window_times [linsert $window_times 0 $start]
        set window_values [linsert $window_values 0 $low]
    }
    if {$stop > [lindex $window_times end]} {
        lappend window_times $stop
        lappend window_values $high
    }
    dict create start $start stop $stop points $points times $window_times values $window_values
}

# The line is fitted to the record resampled on a uniform time grid rather than
# to the raw samples. ngspice crowds its steps around clock edges and
# breakpoints, and a fit over raw samples would give those instants most of the
# weight. On the grid every part of the ramp counts by its duration, as it does
# in an ADC histogram. Residuals are still taken at every raw sample.
proc ::matramp::measure::uniform_grid {times values where} {
    variable grid_points

    set first [lindex $times 0]
    set last [lindex $times end]
    set count [expr {max($grid_points, [llength $times])}]
    set step [expr {($last - $first) / ($count - 1)}]
    set grid {}
    for {set index 0} {$index < $count - 1} {incr index} {
        lappend grid [expr {$first + $index * $step}]
    }
    lappend grid $last
    return [list $grid [values_at $times $values $grid $where]]
}

proc ::matramp::measure::line_fit {times values where} {
    lassign [uniform_grid $times $values $where] grid levels
    set first [lindex $grid 0]
    set last [lindex $grid end]

    # linear-model works from raw sums, which lose digits to a large time
    # offset, so time is counted from the middle of the window
    set middle [expr {0.5 * ($first + $last)}]
    set offsets {}
    foreach time $grid {
        lappend offsets [expr {$time - $middle}]
    }
    lassign [::math::statistics::linear-model $offsets $levels] mean slope
    return [list $slope $mean $middle]
}

# a time that must lie inside the record
proc ::matramp::measure::record_time {times text name where} {
    set value [argument $text $name $where]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$value < $first || $value > $last} {
        error "$where: $name $value s lies outside the record ($first s to $last s)"
    }
    return $value
}

# the record cut to start .. stop, with interpolated ends
proc ::matramp::measure::cut {times values start stop where} {
    set inside_times [list $start]
    set inside_values [values_at $times $values [list $start] $where]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend inside_times $time
            lappend inside_values $value
        }
    }
    lappend inside_times $stop
    lappend inside_values [values_at $times $values [list $stop] $where]
    return [list $inside_times $inside_values]
}

# measurements

# whole text of a file, or an error that names the caller
proc ::matramp::measure::read_text {path where} {
    if {![file exists $path]} {
        error "$where: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "$where: cannot be opened ($channel)"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::matramp::measure::read_waveform {path {column 0}} {
    variable pattern
    set where "read_waveform: $path"

    set text [read_text $path $where]

    # rows, after an optional header
    set names {}
    set width 0
    set rows {}
    set row_count 0
    set line 0
    foreach record [split $text \n] {
        incr line
        set fields [regexp -all -inline {\S+} $record]
        if {![llength $fields]} {
            continue
        }
        if {!$width} {
            set width [llength $fields]
            if {![llength [lsearch -all -regexp $fields $pattern]]} {
                set names $fields
                continue
            }
        }
        if {[llength $fields] != $width} {
            error "$where: line $line has [llength $fields] fields where $width were expected"
        }
        set numbers {}
        foreach field $fields {
            set value [number $field]
            if {$value eq ""} {
                error "$where: line $line: '$field' is not a number"
            }
            lappend numbers $value
        }
        lappend rows $line $numbers
        incr row_count
    }
    if {!$row_count} {
        if {[llength $names]} {
            error "$where: header '$names' but no data"
        }
        error "$where: file is empty"
    }
    if {$row_count < 2} {
        error "$where: only one time point"
    }

    # column layout
    set scales {}
    for {set index 0} {$index < $width} {incr index 2} {
        lappend scales $index
    }
    set vectors {}
    if {[llength $names]} {
        set found [lsearch -all -exact $names time]
        if {$width % 2 == 0 && $found eq $scales} {
            set vectors [lmap {scale name} $names {set name}]
        } elseif {$found eq {0}} {
            set scales {0}
            set vectors [lrange $names 1 end]
        } else {
            error "$where: header '$names' is not that of a transient written by wrdata"
        }
    } elseif {$width % 2} {
        error "$where: $width columns are not pairs of time and value (a file written with wr_singlescale needs wr_vecnames too)"
    }
    set count [expr {[llength $scales] == 1 ? $width - 1 : $width / 2}]

    # chosen vector
    if {[regexp {^[0-9]+$} $column]} {
        scan $column %d index
        if {$index >= $count} {
            error "$where: vector $column asked for, but the file holds $count (counted from 0)"
        }
    } elseif {![llength $vectors]} {
        error "$where: vector '$column' asked for by name, but the file has no header (write it with wr_vecnames set)"
    } else {
        set index [lsearch -exact $vectors $column]
        if {$index < 0} {
            error "$where: no vector '$column', the file holds: $vectors"
        }
    }
    if {[llength $scales] == 1} {
        set time_column 0
        set value_column [expr {$index + 1}]
    } else {
        set time_column [expr {2 * $index}]
        set value_column [expr {2 * $index + 1}]
    }

    # time axis
    set wave {}
    set previous ""
    foreach {line numbers} $rows {
        set time [lindex $numbers $time_column]
        foreach scale $scales {
            if {[lindex $numbers $scale] != $time} {
                error "$where: line $line: time columns differ ($time s in field [expr {$time_column + 1}], [lindex $numbers $scale] s in field [expr {$scale + 1}]), so the columns are not pairs of time and value"
            }
        }
        if {$previous ne "" && $time <= $previous} {
            error "$where: line $line: time $time s does not increase (previous $previous s)"
        }
        lappend wave [list $time [lindex $numbers $value_column]]
        set previous $time
    }
    return $wave
}

proc ::matramp::measure::inl_fit {wave low high} {
    lassign [samples $wave "inl_fit: wave"] times values
    set window [window_record $times $values $low $high inl_fit]
    set times [dict get $window times]
    set values [dict get $window values]
    lassign [line_fit $times $values inl_fit] slope mean middle

    # worst residual, first one on a tie
    set worst 0.0
    set worst_time [lindex $times 0]
    foreach time $times value $values {
        set residual [expr {$value - $mean - $slope * ($time - $middle)}]
        if {abs($residual) > abs($worst)} {
            set worst $residual
            set worst_time $time
        }
    }

    dict create \
        inl_uv [expr {abs($worst) * 1e6}] \
        worst_uv [expr {$worst * 1e6}] \
        worst_time $worst_time \
        slope $slope \
        intercept [expr {$mean - $slope * $middle}] \
        points [dict get $window points] \
        start [dict get $window start] \
        stop [dict get $window stop]
}

proc ::matramp::measure::slope_duration {wave low high} {
    lassign [samples $wave "slope_duration: wave"] times values
    set window [window_record $times $values $low $high slope_duration]
    set slope [lindex [line_fit [dict get $window times] [dict get $window values] slope_duration] 0]
    if {!($slope > 0)} {
        error "slope_duration: fitted slope $slope V/s between $low V and $high V is not positive"
    }
    expr {1.0 / $slope * 1e6}
}

proc ::matramp::measure::ripple_peak {wave reference low high} {
    lassign [samples $wave "ripple_peak: wave"] wave_times wave_values
    lassign [samples $reference "ripple_peak: reference"] times values
    set window [window_record $times $values $low $high "ripple_peak: reference"]
    set times [dict get $window times]
    set values [dict get $window values]

    set start [dict get $window start]
    set stop [dict get $window stop]
    if {[lindex $wave_times 0] > $start || [lindex $wave_times end] < $stop} {
        error "ripple_peak: wave covers [lindex $wave_times 0] s to [lindex $wave_times end] s, which does not hold the window $start s to $stop s in which the reference lies between $low V and $high V"
    }
    set moved [values_at $wave_times $wave_values $times "ripple_peak: wave"]

    # largest difference, first one on a tie
    set peak 0.0
    set peak_time $start
    foreach time $times value $values other $moved {
        set difference [expr {abs($other - $value)}]
        if {$difference > $peak} {
            set peak $difference
            set peak_time $time
        }
    }
    dict create ripple_mv [expr {$peak * 1e3}] time $peak_time points [dict get $window points]
}

# the largest ripple_peak of several waves against one reference; waves is a
# dict of a label (a phase, say) and its wave. The first label wins a tie.
proc ::matramp::measure::ripple_worst {reference waves low high} {
    if {[catch {dict size $waves} count]} {
        error "ripple_worst: waves are not pairs of a label and a wave"
    }
    if {$count == 0} {
        error "ripple_worst: no waves to judge"
    }
    set peaks [dict create]
    set worst ""
    dict for {label wave} $waves {
        if {[catch {ripple_peak $wave $reference $low $high} ripple]} {
            error "ripple_worst: $label: $ripple"
        }
        dict set peaks $label [dict get $ripple ripple_mv]
        if {$worst eq "" || [dict get $ripple ripple_mv] > [dict get $worst ripple_mv]} {
            set worst [dict replace $ripple label $label]
        }
    }
    dict set worst peaks $peaks
    return $worst
}

proc ::matramp::measure::first_crossing {wave level after {direction rise}} {
    lassign [samples $wave "first_crossing: wave"] times values
    set level [argument $level level first_crossing]
    set after [record_time $times $after after first_crossing]
    if {$direction ni {rise fall}} {
        error "first_crossing: direction '$direction' is neither rise nor fall"
    }
    set sign [expr {$direction eq "rise" ? 1 : -1}]

    set previous_time $after
    set previous [values_at $times $values [list $after] first_crossing]
    set low $previous
    set high $previous
    foreach time $times value $values {
        if {$time <= $after} {
            continue
        }
        if {$sign * ($previous - $level) < 0 && $sign * ($value - $level) >= 0} {
            return [crossing $previous_time $previous $time $value $level]
        }
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
        set previous_time $time
        set previous $value
    }
    error "first_crossing: wave does not ${direction} through $level V after $after s (it stays between $low V and $high V)"
}

proc ::matramp::measure::count_edges {wave threshold start stop} {
    lassign [samples $wave "count_edges: wave"] times values
    set threshold [argument $threshold threshold count_edges]
    set start [record_time $times $start start count_edges]
    set stop [record_time $times $stop stop count_edges]
    if {!($start < $stop)} {
        error "count_edges: start $start s is not before stop $stop s"
    }

    # a wave that never crosses the threshold is no clock, so it cannot count 0
    set low [::tcl::mathfunc::min {*}$values]
    set high [::tcl::mathfunc::max {*}$values]
    if {!($low < $threshold && $high >= $threshold)} {
        error "count_edges: wave stays between $low V and $high V, so it never crosses the threshold $threshold V"
    }

    # rising edges from start, exclusive, to stop, inclusive
    set count 0
    foreach time0 [lrange $times 0 end-1] value0 [lrange $values 0 end-1] \
        time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        if {$value0 < $threshold && $value1 >= $threshold} {
            set edge [crossing $time0 $value0 $time1 $value1 $threshold]
            if {$edge > $start && $edge <= $stop} {
                incr count
            }
        }
    }
    return $count
}

proc ::matramp::measure::wave_stats {wave start stop} {
    lassign [samples $wave "wave_stats: wave"] times values
    set start [record_time $times $start start wave_stats]
    set stop [record_time $times $stop stop wave_stats]
    if {!($start < $stop)} {
        error "wave_stats: start $start s is not before stop $stop s"
    }
    lassign [cut $times $values $start $stop wave_stats] times values

    # trapezoidal mean, so that crowded time steps carry no extra weight
    set area 0.0
    foreach time0 [lrange $times 0 end-1] value0 [lrange $values 0 end-1] \
        time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($value0 + $value1) * ($time1 - $time0)}]
    }
    set low [::tcl::mathfunc::min {*}$values]
    set high [::tcl::mathfunc::max {*}$values]
    dict create low $low high $high span [expr {$high - $low}] mean [expr {$area / ($stop - $start)}]
}

proc ::matramp::measure::decision_check {levels} {
    set names {trial verify bit0 done fault edges}
    if {[catch {dict size $levels}]} {
        error "decision_check: '$levels' is not a list of names and values"
    }
    foreach name [dict keys $levels] {
        if {$name ni $names} {
            error "decision_check: unknown item '$name', the items are: $names"
        }
    }
    foreach name $names {
        if {![dict exists $levels $name]} {
            error "decision_check: no $name given"
        }
        set text [dict get $levels $name]
        if {$name in {trial verify edges}} {
            if {![regexp {^[0-9]+$} $text] || [scan $text %d value] != 1} {
                error "decision_check: $name '$text' is not a count"
            }
        } elseif {$text in {0 1}} {
            set value $text
        } else {
            error "decision_check: $name '$text' is neither 0 nor 1"
        }
        set $name $value
    }

    # target and verify window of matramp_ctrl
    if {!$done} {
        set reason "CAL_DONE is low at the end"
    } elseif {$fault} {
        set reason "CAL_FAULT is high at the end"
    } elseif {$verify < 69 || $verify > 71} {
        set reason "verify count $verify lies outside 69 to 71"
    } elseif {$bit0 != ($trial >= 70)} {
        set reason "bit 0 is $bit0 after a trial count of $trial"
    } elseif {abs($trial - $edges) > 1} {
        set reason "trial count $trial is more than 1 away from the $edges clock edges between the tap crossings"
    } else {
        return [dict create ok 1 reason ""]
    }
    dict create ok 0 reason $reason
}

proc ::matramp::measure::settle_time {wave start tolerance} {
    lassign [samples $wave "settle_time: wave"] times values
    set start [argument $start start settle_time]
    set tolerance [argument $tolerance tolerance settle_time]
    if {!($tolerance > 0)} {
        error "settle_time: tolerance $tolerance V is not positive"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first || $start >= $last} {
        error "settle_time: start $start s lies outside the record ($first s to $last s)"
    }
    set final [lindex $values end]

    # record from start on
    set after [lsearch -bisect -real $times $start]
    set span_times [list $start {*}[lrange $times $after+1 end]]
    set span_values [list [values_at $times $values [list $start] settle_time] {*}[lrange $values $after+1 end]]

    # last sample outside the band
    set outside -1
    for {set index [expr {[llength $span_values] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $span_values $index] - $final) > $tolerance} {
            set outside $index
            break
        }
    }

    # time of the last entry into the band
    if {$outside < 0} {
        set settled $start
    } else {
        set value [lindex $span_values $outside]
        set edge [expr {$value > $final ? $final + $tolerance : $final - $tolerance}]
        set settled [crossing [lindex $span_times $outside] $value \
            [lindex $span_times $outside+1] [lindex $span_values $outside+1] $edge]
    }
    if {$last - $settled < 0.1 * ($last - $start)} {
        error "settle_time: record too short to show a final value: the wave enters the band of $tolerance V around $final V for the last time at $settled s, inside the last 10% of the record from $start s to $last s"
    }
    expr {$settled - $start}
}

proc ::matramp::measure::recovery_tau {wave closed end {first 20e-9} {second 60e-9} {slope 0}} {
    lassign [samples $wave "recovery_tau: wave"] times values
    set closed [record_time $times $closed closed recovery_tau]
    set end [record_time $times $end end recovery_tau]
    set first [argument $first first recovery_tau]
    set second [argument $second second recovery_tau]
    set slope [argument $slope slope recovery_tau]
    if {!(0 < $first && $first < $second)} {
        error "recovery_tau: instants $first s and $second s after closing do not follow each other after 0"
    }
    set early [expr {$closed + $first}]
    set late [expr {$closed + $second}]
    if {!($late < $end)} {
        error "recovery_tau: second instant $late s is not before the end $end s"
    }

    # deficit against the end value, carried back along the ramp's slope
    lassign [values_at $times $values [list $early $late $end] recovery_tau] early_value late_value final
    set early_deficit [expr {$final - $slope * ($end - $early) - $early_value}]
    set late_deficit [expr {$final - $slope * ($end - $late) - $late_value}]
    if {!($early_deficit * $late_deficit > 0 && abs($early_deficit) > abs($late_deficit))} {
        error "recovery_tau: deficit of $early_deficit V at $early s and $late_deficit V at $late s does not decay"
    }
    dict create \
        tau [expr {($second - $first) / log($early_deficit / $late_deficit)}] \
        early_deficit $early_deficit \
        late_deficit $late_deficit
}

proc ::matramp::measure::trim_pick {currents capacitance {target 20000.0} {loaded 0}} {
    if {[catch {llength $currents} count]} {
        error "trim_pick: currents '$currents' are not a list"
    }
    if {$count != 64} {
        error "trim_pick: $count currents given, one for each of the 64 codes is needed"
    }
    set code 0
    foreach current $currents {
        set value [number $current]
        if {$value eq "" || !($value > 0)} {
            error "trim_pick: current '$current' of code $code is not a positive number of amperes"
        }
        incr code
    }
    set value [number $capacitance]
    if {$value eq "" || !($value > 0)} {
        error "trim_pick: capacitance '$capacitance' is not a positive number of farads"
    }
    set capacitance $value
    set value [number $target]
    if {$value eq "" || !($value > 0)} {
        error "trim_pick: target slope '$target' is not a positive number of V/s"
    }
    set target $value
    if {![string is boolean -strict $loaded]} {
        error "trim_pick: loaded '$loaded' is not a boolean"
    }

    # a bit stays set when its trial ramp is no faster than the target, which
    # is a count of at least 70 clocks between the taps
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[lindex $currents $trial] / $capacitance <= $target} {
            set code $trial
        }
    }

    if {$loaded} {
        set code [expr {$code & ~1}]
    }
    return $code
}

# ADC histograms

# a count written as a plain decimal integer, or "" for anything else
proc ::matramp::measure::count {text} {
    if {![regexp {^[0-9]+$} $text] || [scan $text %lld value] != 1} {
        return ""
    }
    return $value
}

proc ::matramp::measure::read_histogram {path {codes 4096}} {
    set where "read_histogram: $path"
    if {[count $codes] eq "" || $codes < 1} {
        error "$where: number of codes '$codes' is not a positive whole number"
    }
    set text [read_text $path $where]

    set hits [lrepeat $codes ""]
    set rows 0
    set line 0
    foreach record [split $text \n] {
        incr line
        set fields [regexp -all -inline {\S+} $record]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$where: line $line has [llength $fields] fields, a row is a code and its hits"
        }
        lassign $fields code_text hits_text
        set code [count $code_text]
        if {$code eq ""} {
            error "$where: line $line: code '$code_text' is not a whole number"
        }
        if {$code >= $codes} {
            error "$where: line $line: code $code lies outside 0 to [expr {$codes - 1}]"
        }
        if {[regexp {^-[0-9]+$} $hits_text]} {
            error "$where: line $line: code $code has a negative count $hits_text"
        }
        set value [count $hits_text]
        if {$value eq ""} {
            error "$where: line $line: count '$hits_text' of code $code is not a whole number"
        }
        if {[lindex $hits $code] ne ""} {
            error "$where: line $line: code $code is repeated"
        }
        lset hits $code $value
        incr rows
    }
    if {!$rows} {
        error "$where: file is empty"
    }

    set missing [lsearch -all -exact $hits ""]
    if {[llength $missing]} {
        set shown [lrange $missing 0 9]
        if {[llength $missing] > 10} {
            lappend shown ...
        }
        error "$where: [llength $missing] of $codes codes have no row: $shown"
    }
    return $hits
}

# The lowest and highest codes that a ramp reaches are only partly covered, so
# the codes judged are those between them (IEEE Std 1241, ramp histogram test).
# Widths are in LSB against the mean hits of the judged codes.
proc ::matramp::measure::histogram_dnl {hits {dnl_limit ""} {minimum ""}} {
    set where histogram_dnl
    if {[catch {llength $hits} size]} {
        error "$where: hits '$hits' are not a list"
    }
    set code 0
    set counts {}
    foreach value $hits {
        set number [count $value]
        if {$number eq ""} {
            error "$where: hits '$value' of code $code are not a whole number"
        }
        lappend counts $number
        incr code
    }
    set hits $counts
    if {$dnl_limit ne ""} {
        set dnl_limit [argument $dnl_limit "DNL limit" $where]
        if {!($dnl_limit > 0)} {
            error "$where: DNL limit $dnl_limit LSB is not positive"
        }
    }
    if {$minimum ne "" && [count $minimum] eq ""} {
        error "$where: fewest hits '$minimum' is not a whole number"
    }

    # judged range
    set hit [lmap value $hits {expr {$value > 0}}]
    set low [lsearch -exact $hit 1]
    set high [lindex [lsearch -all -exact $hit 1] end]
    if {$low < 0} {
        error "$where: no code has any hits"
    }
    set first [expr {$low + 1}]
    set last [expr {$high - 1}]
    if {$last - $first < 1} {
        error "$where: the ramp hits codes $low to $high only, which leaves fewer than 2 codes between the partial end codes"
    }
    set judged [lrange $hits $first $last]
    set total [tcl::mathop::+ {*}$judged]
    set mean [expr {double($total) / [llength $judged]}]

    # widths, worst DNL and fewest hits, first one on a tie
    set widths {}
    set dnl {}
    set worst 0.0
    set worst_code $first
    set fewest [lindex $judged 0]
    set fewest_code $first
    set missing {}
    set misses {}
    set code $first
    foreach value $judged {
        set width [expr {$value / $mean}]
        set deviation [expr {$width - 1.0}]
        lappend widths $width
        lappend dnl $deviation
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
            set worst_code $code
        }
        if {$value < $fewest} {
            set fewest $value
            set fewest_code $code
        }
        if {$value == 0} {
            lappend missing $code
        }
        if {$value == 0 || ($dnl_limit ne "" && abs($deviation) > $dnl_limit) || ($minimum ne "" && $value < $minimum)} {
            lappend misses $code
        }
        incr code
    }

    dict create \
        first $first \
        last $last \
        mean_hits $mean \
        widths $widths \
        dnl $dnl \
        dnl_lsb [expr {abs($worst)}] \
        worst_dnl $worst \
        worst_code $worst_code \
        min_hits $fewest \
        min_code $fewest_code \
        missing $missing \
        misses $misses
}

package provide matramp::measure 1.0
