source [file join [file dirname [info script]] bench.tcl]

set dir [bench::dir]
set root $bench::root
set params [file join $root tests cases model_params_typical.txt]
set image [bench::iverilog logic matramp_ctrl_tb [file join $dir matramp_ctrl_tb.vvp] \
    {rtl/matramp_model.sv rtl/matramp_ctrl.sv verif/matramp_ctrl_tb.sv}]

# one run of the testbench; its two counts, each exactly once, or an error
proc run_test {test} {
    global image params
    set run [bench::testbench logic logic_$test [list vvp -n $image +params=$params +test=$test]]
    set values [dict get $run values]
    set log [dict get $run log]
    foreach name {failures reset_unknowns} {
        if {![dict exists $values $name]} {
            error "logic: the $test run printed no $name line, see $log"
        }
        set value [dict get $values $name]
        if {![string is entier -strict $value] || $value < 0} {
            error "logic: $name of the $test run is not a count: '$value'"
        }
    }
    set misses [dict get $run fails]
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
