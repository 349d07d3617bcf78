package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root measure]
package require matramp::measure
namespace import ::matramp::measure::*

set scratch [file join $root build model-test]
file delete -force $scratch
file mkdir $scratch

set typical [file join $cases model_params_typical.txt]
set image [file join $scratch matramp_model_tb.vvp]
exec iverilog -g2012 -Wall -Wno-timescale -s matramp_model_tb -o $image \
    [file join $root rtl matramp_model.sv] [file join $root rtl matramp_ctrl.sv] \
    [file join $root verif matramp_model_tb.sv] 2>@1

# a run of the model testbench: its exit status and its output
proc model {args} {
    global image
    set status [catch {exec vvp -n $image {*}$args 2>@1} output]
    list $status $output
}

# "model: NAME = VALUE" lines of a passing run, or an error
proc model_lines {args} {
    lassign [model {*}$args] status output
    if {$status} {
        error "model run failed: $output"
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^model: (\S+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# the typical file with lines replaced, dropped or added
proc variant {name edits} {
    global typical scratch
    set channel [open $typical]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    foreach {pattern replacement} $edits {
        set index [lsearch -regexp $lines $pattern]
        if {$index < 0} {
            set lines [linsert $lines end $replacement]
        } elseif {$replacement eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            set lines [lreplace $lines $index $index $replacement]
        }
    }
    set path [file join $scratch $name.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# the FATAL line of a run that must fail
proc failure {args} {
    lassign [model {*}$args] status output
    if {!$status} {
        return "exited 0"
    }
    foreach line [split $output \n] {
        if {[string match FATAL:* $line]} {
            return $line
        }
    }
    return "failed without a FATAL line"
}

set quiet [variant quiet {{^noise_walk_v } {noise_walk_v 0} {^noise_out_v } {noise_out_v 0}}]

# closed forms, quantizer and noise statistics, checked inside the testbench

test model-1.1 {known answers of the quantizer and the equations} -body {
    dict get [model_lines +params=$typical +mode=selftest] selftest_failures
} -result 0

# fixed code

# 212.8 nA into 9.98 pF slowed by 1 + (1 + 10.6 / 9.98) / 4.5e4
test model-2.1 {fixed code 40 without noise: rows and slope} -body {
    set wave_path [file join $scratch fixed40.txt]
    set values [model_lines +params=$quiet +mode=fixed +code=40 +wave=$wave_path]
    set wave [read_waveform $wave_path]
    list [dict get $values code] [dict get $values wave_rows] [llength $wave] \
        [format %.4f [slope_duration $wave 0.45 1.35]]
} -result [list 40 5150 5150 [format %.4f [expr {9.98e-12 / 212.8e-9 * (1 + (1 + 10.6 / 9.98) / 4.5e4) * 1e6}]]]

test model-2.2 {fixed code out of range} -body {
    failure +params=$typical +mode=fixed +code=64 +wave=[file join $scratch x.txt]
} -match glob -result {FATAL: *model: +code=N with N from 0 to 63 is needed}

# search, with seeds

test model-3.1 {search at typical values} -body {
    set values [model_lines +params=$typical +mode=search +seed=1 +wave=[file join $scratch search1.txt]]
    list [dict get $values trim] [dict get $values cal_done] [dict get $values cal_fault] \
        [expr {[dict get $values verify_count] >= 69 && [dict get $values verify_count] <= 71}] \
        [dict get $values wave_rows]
} -result {31 1 0 1 5150}

test model-3.2 {one seed gives one ramp, another seed another} -body {
    model_lines +params=$typical +mode=search +seed=1 +wave=[file join $scratch search1b.txt]
    model_lines +params=$typical +mode=search +seed=2 +wave=[file join $scratch search2.txt]
    set texts {}
    foreach name {search1 search1b search2} {
        set channel [open [file join $scratch $name.txt]]
        lappend texts [read $channel]
        close $channel
    }
    list [expr {[lindex $texts 0] eq [lindex $texts 1]}] [expr {[lindex $texts 0] eq [lindex $texts 2]}]
} -result {1 0}

# histogram

test model-4.1 {histogram of two ramps} -body {
    set path [file join $scratch hist.txt]
    set values [model_lines +params=$typical +mode=histogram +ramps=2 +period_ns=3.7 +hist=$path]
    set channel [open $path]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set total 0
    set order 1
    set code 0
    foreach row $rows {
        lassign $row index hits
        if {$index != $code} {
            set order 0
        }
        incr total $hits
        incr code
    }
    list [llength $rows] $order [expr {$total == [dict get $values samples]}] \
        [lindex $rows 10 1] [expr {[lindex $rows 2000 1] >= 4 && [lindex $rows 2000 1] <= 9}]
} -result {4096 1 1 0 1}

test model-4.2 {histogram without a period} -body {
    failure +params=$typical +mode=histogram +ramps=2 +hist=[file join $scratch x.txt]
} -match glob -result {FATAL: *model: +period_ns=T of 0.01 or more is needed}

# parameter files that must fail

test model-5.1 {no parameter file named} -body {
    failure +mode=selftest
} -match glob -result {FATAL: *matramp_model: no +params=PATH}

test model-5.2 {missing file} -body {
    failure +params=[file join $cases no_such_params.txt] +mode=selftest
} -match glob -result {FATAL: *cannot open parameter file */no_such_params.txt}

test model-5.3 {garbled number} -body {
    failure +params=[variant garbled {{^cf_f } {cf_f 9.98e-12x}}] +mode=selftest
} -match glob -result {FATAL: *garbled.txt line 2 is not 'NAME VALUE'}

test model-5.4 {parameter missing} -body {
    failure +params=[variant no_gain {{^opamp_gain } {}}] +mode=selftest
} -match glob -result {FATAL: *no_gain.txt has no opamp_gain line}

test model-5.5 {sink code missing} -body {
    failure +params=[variant no_code {{^sink_a 17 } {}}] +mode=selftest
} -match glob -result {FATAL: *no_code.txt has no sink_a line for code 17}

test model-5.6 {unknown name} -body {
    failure +params=[variant unknown {{^cf_f } {cf 9.98e-12}}] +mode=selftest
} -match glob -result {FATAL: *unknown.txt line 2 names no parameter: cf}

test model-5.7 {repeated parameter} -body {
    failure +params=[variant twice {{^never } {cf_f 9.98e-12}}] +mode=selftest
} -match glob -result {FATAL: *twice.txt line 86 repeats cf_f}

test model-5.8 {sink line without its current} -body {
    failure +params=[variant short_sink {{^sink_a 5 } {sink_a 5}}] +mode=selftest
} -match glob -result {FATAL: *short_sink.txt line 27 is not 'sink_a CODE AMPS'}

test model-5.9 {negative sink current} -body {
    failure +params=[variant negative {{^sink_a 5 } {sink_a 5 -1.596e-07}}] +mode=selftest
} -match glob -result {FATAL: *negative.txt line 27 has a current below 0 or not finite}

test model-5.10 {nan in place of a value} -body {
    failure +params=[variant nan {{^start_v } {start_v nan}}] +mode=selftest
} -match glob -result {FATAL: *nan.txt line 7 is not 'NAME VALUE'}

test model-5.11 {code beyond 63} -body {
    failure +params=[variant code64 {{^never } {sink_a 64 2.5e-07}}] +mode=selftest
} -match glob -result {FATAL: *code64.txt line 86 has no code 0 to 63}

test model-5.12 {zero feedback capacitor} -body {
    failure +params=[variant no_cf {{^cf_f } {cf_f 0}}] +mode=selftest
} -match glob -result {FATAL: *no_cf.txt line 2, cf_f = 0 is out of range}

test model-5.13 {unknown mode} -body {
    failure +params=$typical +mode=sweep
} -match glob -result {FATAL: *model: unknown mode sweep}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
