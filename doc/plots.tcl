set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root measure]
package require matramp::measure
namespace import ::matramp::measure::*

set usage "usage: tclsh doc/plots.tcl ?-work DIR? ?-figures DIR? ?-testbench PATH? RUN ?RUN ...?"
set work [file join $root build plots]
set figures [file join $root doc figures]
set testbench [file join $root build model Vmatramp_model_tb]
set runs {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -- $argument {
        -work - -figures - -testbench {
            if {$index + 1 >= [llength $argv]} {
                error "plots: $argument needs a value\n$usage"
            }
            set [string range $argument 1 end] [file normalize [lindex $argv [incr index]]]
        }
        default {
            if {[string match -* $argument]} {
                error "plots: unknown option $argument\n$usage"
            }
            lappend runs [file normalize $argument]
        }
    }
}
if {![llength $runs]} {
    error "plots: no run folder given\n$usage"
}
if {[auto_execok gnuplot] eq ""} {
    error "plots: gnuplot is not installed (Debian package gnuplot-nox)"
}
file mkdir $work $figures

# run folders

# signoff keeps each run in RUN/spec/BENCH/CORNER; the first folder given that
# holds one is taken
proc run_folder {bench corner} {
    global runs
    foreach run $runs {
        set folder [file join $run spec $bench $corner]
        if {[file isdirectory $folder]} {
            return $folder
        }
    }
    error "plots: no $bench run at $corner in [join $runs {, }] (looked for spec/$bench/$corner)"
}

proc run_file {bench corner name} {
    set path [file join [run_folder $bench $corner] $name]
    if {![file exists $path]} {
        error "plots: the $bench run at $corner has no $name ([file dirname $path])"
    }
    return $path
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# model parameter file

proc read_parameters {path} {
    set where "plots: $path"
    set parameters [dict create]
    set currents [lrepeat 64 ""]
    set line 0
    foreach record [split [::matramp::measure::read_text $path "plots: $path"] \n] {
        incr line
        set fields [regexp -all -inline {\S+} $record]
        if {![llength $fields] || [string match #* [lindex $fields 0]]} {
            continue
        }
        if {[lindex $fields 0] eq "sink_a"} {
            lassign $fields - code current
            if {[llength $fields] != 3 || ![regexp {^[0-9]+$} $code] || [scan $code %d code] != 1 || $code > 63} {
                error "$where: line $line is not 'sink_a CODE AMPS' with a code from 0 to 63"
            }
            set value [::matramp::measure::number $current]
            if {$value eq "" || !($value > 0)} {
                error "$where: line $line: sink current '$current' of code $code is not a positive number"
            }
            if {[lindex $currents $code] ne ""} {
                error "$where: line $line: code $code is repeated"
            }
            lset currents $code $value
            continue
        }
        lassign $fields name text
        set value [::matramp::measure::number $text]
        if {[llength $fields] != 2 || $value eq ""} {
            error "$where: line $line is not 'name value'"
        }
        if {[dict exists $parameters $name]} {
            error "$where: line $line: $name is repeated"
        }
        dict set parameters $name $value
    }
    set missing [lsearch -all -exact $currents ""]
    if {[llength $missing]} {
        error "$where: no sink_a line for code [join $missing {, }]"
    }
    foreach name {cf_f csum_f opamp_gain} {
        if {![dict exists $parameters $name]} {
            error "$where: no $name line"
        }
        if {!([dict get $parameters $name] > 0)} {
            error "$where: $name [dict get $parameters $name] is not positive"
        }
    }
    dict set parameters sink_a $currents
    return $parameters
}

# gnuplot

# Every plot is a script of its own, so a failing one names itself. gnuplot
# exits 0 after some errors in a script, so its messages fail the plot as well.
# The pictures are drawn in the work folder and copied to the figures only when
# all of them are made, so a failed run leaves no mix of two runs.
proc gnuplot {name body} {
    global work
    set png [file join $work $name.png]
    set script [write_text [file join $work $name.gp] [string cat \
        "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced\n" \
        "set output '$png'\n" \
        "set datafile separator whitespace\n" $body "unset multiplot\nset output\n"]]
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} message] || [regexp -nocase {error|warning} $message]} {
        error "plots: gnuplot failed on $script: $message"
    }
    if {![file exists $png]} {
        error "plots: gnuplot wrote no $png"
    }
    set size [file size $png]
    if {$size > 100000} {
        error "plots: $png is $size bytes, more than 100 kB"
    }
    puts [format "%-22s %6d bytes  %s" $name.png $size [string map [list \n " / "] [dict get $::captions $name]]]
}

proc title {name text} {
    dict set ::captions $name $text
    return "set title \"[string map [list \" \\\" \n \\n] $text]\"\n"
}

set captions [dict create]

# ramp_inl.png: inl bench at tt, v(out) in inl_out.txt

set wave [read_waveform [run_file inl tt inl_out.txt]]
set fit [inl_fit $wave 0.45 1.35]
lassign [::matramp::measure::samples $wave ramp_inl] times values
set window [::matramp::measure::window_record $times $values 0.45 1.35 ramp_inl]
set slope [dict get $fit slope]
set intercept [dict get $fit intercept]
set start [dict get $fit start]

set ramp ""
foreach time $times value $values {
    if {$time >= $start - 3e-6} {
        append ramp [format "%.6f %.7f\n" [expr {($time - $start) * 1e6}] $value]
    }
}
set residuals ""
set worst 0.0
foreach time [dict get $window times] value [dict get $window values] {
    set residual [expr {($value - $intercept - $slope * $time) * 1e6}]
    set worst [expr {max($worst, abs($residual))}]
    append residuals [format "%.6f %.4f\n" [expr {($time - $start) * 1e6}] $residual]
}

# the residual is taken again here from the fitted line, so it must give the
# bench's own figure
if {abs($worst - [dict get $fit inl_uv]) > 0.01} {
    error "plots: residuals peak at $worst uV, inl_fit gives [dict get $fit inl_uv] uV"
}
write_text [file join $work ramp_inl_out.dat] $ramp
write_text [file join $work ramp_inl_residual.dat] $residuals

gnuplot ramp_inl [string cat \
    "set multiplot\n" \
    [title ramp_inl [format "OUT and its INL, inl bench at tt, drawn cells extracted, the rest schematic\nINL %.2f uV from the best-fit line over 0.45 to 1.35 V, %.2f us per volt" \
        [dict get $fit inl_uv] [expr {1e6 / $slope}]]] \
    "set lmargin at screen 0.11\nset rmargin at screen 0.97\n" \
    "set tmargin at screen 0.88\nset bmargin at screen 0.55\n" \
    "set grid\nset format x ''\nset ylabel 'OUT (V)'\nset yrange \[0.3:1.5\]\n" \
    [format "set xrange \[-3:%.3f\]\n" [expr {([lindex $times end] - $start) * 1e6}]] \
    "set arrow from graph 0, first 0.45 to graph 1, first 0.45 nohead dt 2 lc 'gray40'\n" \
    "set arrow from graph 0, first 1.35 to graph 1, first 1.35 nohead dt 2 lc 'gray40'\n" \
    "plot '[file join $work ramp_inl_out.dat]' using 1:2 with lines lw 1.5 lc 'navy' notitle\n" \
    "unset title\nunset arrow\nset format x '%g'\n" \
    "set tmargin at screen 0.53\nset bmargin at screen 0.11\n" \
    "set xlabel 'time after OUT crosses 0.45 V (us)'\nset ylabel 'INL (uV)'\nset yrange \[*:*\]\n" \
    "plot '[file join $work ramp_inl_residual.dat]' using 1:2 with lines lw 1 lc 'dark-red' notitle\n"]

# duration_code.png: model bench at tt, ss_cold and ff_hot, model_params.txt

set corners {tt ss_cold ff_hot}
set rows ""
foreach corner $corners {
    set parameters [read_parameters [run_file model $corner model_params.txt]]
    set cf [dict get $parameters cf_f]
    set csum [dict get $parameters csum_f]
    set gain [dict get $parameters opamp_gain]
    set code 0
    foreach current [dict get $parameters sink_a] {
        set duration [expr {1.0 * $cf * (1 + (1 + $csum / $cf) / $gain) / $current * 1e6}]
        append rows [format "%d %.5f\n" $code $duration]
        incr code
    }
    append rows "\n\n"
}
write_text [file join $work duration_code.dat] $rows

set plots {}
foreach corner $corners color {navy dark-red dark-green} block {0 1 2} {
    lappend plots "'[file join $work duration_code.dat]' index $block using 1:2 with linespoints pt 7 ps 0.4 lw 1.2 lc '$color' title '$corner'"
}
gnuplot duration_code [string cat \
    [title duration_code "Time to rise 1.00 V against trim code, real-number model at tt, ss_cold and ff_hot\nparameters from the model bench (block simulations, drawn cells extracted)"] \
    "set grid\nset xlabel 'trim code'\nset ylabel 'time to rise 1.00 V (us)'\n" \
    "set xrange \[0:63\]\nset xtics 0,8,63\nset key top right\n" \
    "set object 1 rectangle from graph 0, first 48.75 to graph 1, first 51.25 fillcolor 'light-green' fillstyle solid 0.5 noborder behind\n" \
    "set label 1 '48.75 to 51.25 us' at graph 0.98, first 48.75 right offset 0,-0.8 tc 'dark-green'\n" \
    "plot [join $plots {, }]\n"]

# histogram_dnl.png: model_hist.txt of the model bench at tt; a model run
# without one gets a histogram from the model testbench on its parameters

set folder [run_folder model tt]
set histogram [file join $folder model_hist.txt]
if {[file exists $histogram]} {
    set source "histogram of the model bench"
    set message [::matramp::measure::read_text [file join $folder model_histogram.log] "plots: $folder/model_histogram.log"]
} else {
    if {![file executable $testbench]} {
        error "plots: the model run at tt ($folder) has no model_hist.txt, and there is no model testbench $testbench to make one (make model)"
    }
    set histogram [file join $work model_hist_tt.txt]
    file delete $histogram
    set arguments [list +params=[file join $folder model_params.txt] +mode=histogram +ramps=200 +period_ns=1.937 +hist=$histogram +seed=1]
    if {[catch {exec $testbench {*}$arguments 2>@1} message] || [regexp {FATAL|Error} $message]} {
        error "plots: the model testbench failed: $message"
    }
    set source "histogram of a model testbench run, 200 ramps sampled every 1.937 ns, seed 1"
}
# the codes that the model bench judges, those that every ramp crosses in full
if {![regexp {model: covered_low = (\d+)} $message -> low] || ![regexp {model: covered_high = (\d+)} $message -> high]} {
    error "plots: the model testbench's log gives no covered_low and covered_high"
}
set first [expr {$low + 1}]
set last [expr {$high - 1}]
set hits [read_histogram $histogram]
set dnl [histogram_dnl [concat 1 [lrange $hits $first $last] 1] 0.05]
dict set dnl last $last
dict set dnl worst_code [expr {[dict get $dnl worst_code] - 1 + $first}]
set rows ""
set code $first
foreach value [dict get $dnl dnl] {
    append rows [format "%d %.5f\n" $code $value]
    incr code
}
write_text [file join $work histogram_dnl.dat] $rows

# The partly covered codes next to the judged range can sit far below the
# rest and would squeeze the limits into a line. The scale is therefore the
# smallest step that holds all but five codes, and those are listed instead.
set values [dict get $dnl dnl]
set magnitudes [lsort -real -decreasing [lmap value $values {expr {abs($value)}}]]
set covered [lindex $magnitudes [expr {min(5, [llength $magnitudes] - 1)}]]
set scale [lindex $magnitudes 0]
foreach step {0.1 0.25 0.5 1.0 2.0} {
    if {$covered <= $step} {
        set scale $step
        break
    }
}
set outside {}
set code $first
foreach value $values {
    if {abs($value) > $scale} {
        lappend outside [format "%d (%.2f)" $code $value]
    }
    incr code
}
set note ""
if {[llength $outside]} {
    set note "set label 1 'off scale: [join $outside {, }] LSB' at graph 0.02, graph 0.06 front\n"
}

gnuplot histogram_dnl [string cat \
    [title histogram_dnl "Histogram DNL, real-number model at tt, parameters from the model bench\n$source"] \
    [format "set label 2 'codes %d to %d judged, %.0f hits a code on average, worst %.3f LSB at code %d' at graph 0.02, graph 0.93 front\n" \
        $first [dict get $dnl last] [dict get $dnl mean_hits] [dict get $dnl worst_dnl] [dict get $dnl worst_code]] \
    "set grid\nset xlabel 'code'\nset ylabel 'DNL (LSB)'\n" \
    "set xrange \[0:4095\]\nset xtics 0,512,4095\nset yrange \[-$scale:$scale\]\n" \
    "set key bottom right opaque\n" $note \
    "set arrow from graph 0, first 0.05 to graph 1, first 0.05 nohead lw 1.5 lc 'red' front\n" \
    "set arrow from graph 0, first -0.05 to graph 1, first -0.05 nohead lw 1.5 lc 'red' front\n" \
    "plot '[file join $work histogram_dnl.dat]' using 1:2 with impulses lw 0.5 lc 'navy' title 'DNL', " \
    "NaN with lines lw 1.5 lc 'red' title 'limits +-0.05 LSB'\n"]

# supply_rejection.png: psrr bench at tt, v(out) of each phase's run less
# v(out) of psrr_reference.txt at the reference's samples, as ripple_worst takes it

set panels {10mhz "10 MHz" 1mhz "1 MHz"}
set phases {0 90 180 270}
set peaks [dict create]
set reference_wave [read_waveform [run_file psrr tt psrr_reference.txt]]
set release [expr {[::matramp::measure::first_crossing $reference_wave 0.45 0] - 1e-6}]
set reference_wave [lmap sample $reference_wave {
    if {[lindex $sample 0] < $release} continue
    set sample
}]
lassign [::matramp::measure::samples $reference_wave psrr_reference] times values
set window [::matramp::measure::window_record $times $values 0.45 1.35 psrr_reference]
set window_times [dict get $window times]
set window_values [dict get $window values]
set start [dict get $window start]
foreach {name label} $panels {
    set waves [dict create]
    foreach phase $phases {
        set wave [read_waveform [run_file psrr tt psrr_${name}_$phase.txt]]
        dict set waves $phase $wave
        lassign [::matramp::measure::samples $wave psrr_${name}_$phase] wave_times wave_values
        set moved [::matramp::measure::values_at $wave_times $wave_values $window_times psrr_${name}_$phase]
        set rows ""
        foreach time $window_times value $window_values other $moved {
            append rows [format "%.5f %.5f\n" [expr {($time - $start) * 1e6}] [expr {($other - $value) * 1e3}]]
        }
        write_text [file join $work supply_rejection_${name}_$phase.dat] $rows
    }
    set worst [ripple_worst $reference_wave $waves 0.45 1.35]
    dict set peaks $name [list [dict get $worst ripple_mv] [dict get $worst label]]
}

set body [string cat \
    "set multiplot\n" \
    [title supply_rejection [format "OUT with a 50 mV supply sine less OUT without it, four phases against CLK, psrr bench at tt\ndrawn cells extracted, worst %.2f mV at 1 MHz (%d deg), %.2f mV at 10 MHz (%d deg)" \
        {*}[dict get $peaks 1mhz] {*}[dict get $peaks 10mhz]]] \
    "set lmargin at screen 0.11\nset rmargin at screen 0.97\nset grid\n" \
    "set yrange \[-2.4:2.4\]\nset ytics 1\nset xrange \[0:*\]\nset autoscale xfix\n" \
    "set key top right horizontal opaque\n" \
    "set arrow 1 from graph 0, first 1.6 to graph 1, first 1.6 nohead lw 1.5 lc 'red' front\n" \
    "set arrow 2 from graph 0, first -1.6 to graph 1, first -1.6 nohead lw 1.5 lc 'red' front\n" \
    "set label 1 'limit 1.6 mV' at graph 0.01, first -2.0 left tc 'red' front\n"]
foreach {name label} $panels top {0.88 0.51} bottom {0.54 0.17} last {0 1} {
    append body "set tmargin at screen $top\nset bmargin at screen $bottom\n" \
        "set label 2 '$label supply sine' at graph 0.01, first 2.0 front\n"
    if {$last} {
        append body "unset title\nset format x '%g'\nset xlabel 'time after OUT crosses 0.45 V (us)'\n"
    } else {
        append body "set format x ''\n"
    }
    set curves {}
    foreach phase $phases colour {'navy' 'dark-green' 'dark-orange' 'dark-magenta'} {
        lappend curves "'[file join $work supply_rejection_${name}_$phase.dat]' using 1:2 with lines lw 1.0 lc $colour title '$phase deg'"
    }
    append body "set ylabel 'OUT difference (mV)'\nplot [join $curves {, }]\n"
}
gnuplot supply_rejection $body

foreach name [dict keys $captions] {
    file copy -force [file join $work $name.png] $figures
}
