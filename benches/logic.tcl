source [file join [file dirname [info script]] bench.tcl]

set dir [bench::dir]
set root $bench::root
set image [file join $dir matramp_ctrl_tb.vvp]
set params [file join $root tests cases model_params_typical.txt]
set sources {}
foreach file {rtl/matramp_model.sv rtl/matramp_ctrl.sv verif/matramp_ctrl_tb.sv} {
    lappend sources [file join $root $file]
}

# the model goes first, so that its timescale holds for matramp_ctrl too
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s matramp_ctrl_tb -o $image {*}$sources 2>@1} message]} {
    error "logic: iverilog failed: $message"
}

# one run of the testbench; its two lines, each exactly once, or an error
proc run_test {test} {
    global dir image params
    set log [file join $dir logic_$test.log]
    if {[catch {exec vvp -n $image +params=$params +test=$test > $log 2>@1} message]} {
        error "logic: vvp failed in the $test run ($message), see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set values [dict create]
    set misses {}
    foreach line [split $text \n] {
        if {[regexp {^(FATAL|VVP ERROR|ERROR)} $line]} {
            error "logic: the $test run reported '$line', see $log"
        }
        if {[regexp {^FAIL } $line]} {
            lappend misses $line
        }
        if {[regexp {^logic: (failures|reset_unknowns) = (\S+)$} $line -> name value]} {
            if {[dict exists $values $name]} {
                error "logic: the $test run printed $name twice, see $log"
            }
            if {![string is entier -strict $value] || $value < 0} {
                error "logic: $name of the $test run is not a count: '$value'"
            }
            dict set values $name $value
        }
    }
    foreach name {failures reset_unknowns} {
        if {![dict exists $values $name]} {
            error "logic: the $test run printed no $name line, see $log"
        }
    }
    if {[llength $misses] != [dict get $values failures]} {
        error "logic: the $test run listed [llength $misses] failed checks against a count of [dict get $values failures], see $log"
    }
    foreach line $misses {
        bench::note "logic $test: $line"
    }
    return $values
}

set cases [run_test cases]
set reset [run_test reset]

# the reset test's unknowns and those at every reset of the cases, and the
# failed checks of both runs
bench::figure failures [expr {[dict get $cases failures] + [dict get $reset failures]}]
bench::figure reset_unknowns [expr {[dict get $cases reset_unknowns] + [dict get $reset reset_unknowns]}]
