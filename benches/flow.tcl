source [file join [file dirname [info script]] bench.tcl]
package require json

namespace eval flow {
    variable design matramp_ctrl
    variable root $bench::root
    variable dir [file normalize [bench::dir]]
    variable work [file join $dir flow]
    variable results [file join $work results sky130hd $design base]
    variable logs [file join $work logs sky130hd $design base]
    variable reports [file join $work reports sky130hd $design base]
    variable libs [file join [bench::env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd lib]
    variable corners [dict create \
        slow sky130_fd_sc_hd__ss_100C_1v60.lib \
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib \
        typical sky130_fd_sc_hd__tt_025C_1v80.lib]
}

proc flow::require {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "flow: $path is missing or empty"
    }
    return $path
}

proc flow::slurp {path} {
    if {![file isfile $path]} {
        error "flow: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::count {value what} {
    if {![string is entier -strict $value] || $value < 0} {
        error "flow: $what is not a count: '$value'"
    }
    return $value
}

# A stale tree would let make skip steps whose inputs it does not track (the
# configuration), so every run starts from an empty folder.
proc flow::run_flow {} {
    variable root
    variable dir
    variable work
    file delete -force $work
    set log [file join $dir flow.log]
    if {[catch {exec make -C $root --no-print-directory flow FLOW_WORK=$work >& $log} message]} {
        error "flow: the OpenROAD flow failed ($message), see $log"
    }
}

# router and antenna counts from the detailed route step's own metrics
proc flow::violations {} {
    variable logs
    variable reports
    set metrics [json::json2dict [flow::slurp [flow::require [file join $logs 5_2_route.json]]]]
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key]} {
            error "flow: 5_2_route.json has no $key"
        }
    }
    set router [flow::count [dict get $metrics detailedroute__route__drc_errors] "the router's violation count"]
    set antenna [flow::count [dict get $metrics detailedroute__antenna__violating__nets] "the antenna violation count"]

    # the router writes its report empty when it is clean
    set report [file join $reports 5_route_drc.rpt]
    set listed [regexp -all -line {^\s*violation type:} [flow::slurp $report]]
    if {$listed != $router} {
        error "flow: 5_route_drc.rpt lists $listed violations, the metrics $router"
    }
    return [dict create router $router antenna $antenna]
}

# one OpenSTA run with the routed netlist, its SPEF and the project's SDC
proc flow::sta_run {name corner body} {
    variable design
    variable root
    variable dir
    variable results
    variable libs
    variable corners
    set script [file join $dir $name.tcl]
    set log [file join $dir $name.log]
    set channel [open $script w]
    puts $channel [string map [list \
        @LIB@ [list [flow::require [file join $libs [dict get $corners $corner]]]] \
        @NETLIST@ [list [flow::require [file join $results 6_final.v]]] \
        @SPEF@ [list [flow::require [file join $results 6_final.spef]]] \
        @SDC@ [list [flow::require [file join $root flow matramp_ctrl.sdc]]] \
        @DESIGN@ $design \
        @BODY@ $body] {
read_liberty @LIB@
read_verilog @NETLIST@
link_design @DESIGN@
read_spef @SPEF@
set ::clock_tree_built 1
read_sdc @SDC@
set_propagated_clock [all_clocks]
report_parasitic_annotation
@BODY@
}]
    close $channel
    if {[catch {exec sta -no_init -no_splash -exit $script >& $log} message]} {
        error "flow: OpenSTA failed on $name.tcl ($message), see $log"
    }
    return [flow::slurp $log]
}

proc flow::slack {values name} {
    set slack [bench::result $values $name]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "flow: $name is '$slack', so no path was timed"
    }
    return $slack
}

# Derates as at sign-off, whatever the SDC holds.
proc flow::timing {corner} {
    set log [flow::sta_run sta_$corner $corner {
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "result setup_ns = [worst_slack -max]"
puts "result hold_ns = [worst_slack -min]"
}]
    set values [bench::results $log]
    return [dict create setup [flow::slack $values setup_ns] hold [flow::slack $values hold_ns]]
}

# The logic testbench's cases give the activity, at its own 500 ns clock, with
# matramp_ctrl inside the real-number model. A second top module adds the dump,
# so the testbench stays as it is. The testbench exits 0 with failed checks, so
# its count is read from the log.
proc flow::simulate {} {
    variable root
    variable dir
    set folder [file join $dir activity]
    file mkdir $folder
    set dump [file join $folder dump.sv]
    set channel [open $dump w]
    puts $channel "module dump;\n    initial begin\n        \$dumpfile(\"ctrl.vcd\");\n        \$dumpvars(0, matramp_ctrl_tb.dut.ctrl);\n    end\nendmodule"
    close $channel
    set image [file join $folder matramp_ctrl_tb.vvp]
    set log [file join $folder simulation.log]
    set params [file join $root tests cases model_params_typical.txt]
    set here [pwd]
    cd $folder
    set failed [catch {
        exec iverilog -g2012 -Wall -Wno-timescale -s matramp_ctrl_tb -s dump -o $image \
            [file join $root rtl matramp_model.sv] [file join $root rtl matramp_ctrl.sv] \
            [file join $root verif matramp_ctrl_tb.sv] $dump >& $log
        exec vvp -n $image +params=$params +test=cases >>& $log
    } message]
    cd $here
    if {$failed} {
        error "flow: the logic testbench failed ($message), see $log"
    }
    if {![regexp -line {^logic: failures = 0$} [flow::slurp $log]]} {
        error "flow: the logic testbench did not end with 0 failures, see $log"
    }
    return [flow::require [file join $folder ctrl.vcd]]
}

# toggles per clock and duty of every bit of the dump: {signal {bit {activity duty}}}
proc flow::activities {path} {
    set channel [open $path]
    set names {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*\$var\s+(wire|reg|logic)\s+(\d+)\s+(\S+)\s+(\w+)(?:\s*\[(\d+)(?::(\d+))?\])?\s+\$end} $line -> kind width code name msb lsb]} {
            if {$msb eq ""} { set msb [expr {$width - 1}] }
            if {$lsb eq ""} { set lsb $msb }
            dict lappend names $code [list $name $width $msb $lsb]
        } elseif {[string match {*$enddefinitions*} $line]} {
            break
        }
    }
    if {![dict size $names]} {
        error "flow: $path declares no signals"
    }

    set time 0
    set start ""
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "\$"} continue
        switch -- [string index $line 0] {
            "#" {
                set time [string range $line 1 end]
                if {$start eq ""} { set start $time }
                continue
            }
            b - B {
                lassign [split [string range $line 1 end]] value code
            }
            0 - 1 - x - X - z - Z {
                set value [string index $line 0]
                set code [string range $line 1 end]
            }
            default continue
        }
        if {![dict exists $names $code]} continue
        set width [lindex [dict get $names $code] 0 1]
        set value [string tolower $value]
        if {[string length $value] < $width} {
            set pad [expr {[string index $value 0] in {x z} ? [string index $value 0] : 0}]
            set value [string repeat $pad [expr {$width - [string length $value]}]]$value
        }
        if {[info exists last($code)]} {
            set old $last($code)
            set elapsed [expr {$time - $since($code)}]
            for {set index 0} {$index < $width} {incr index} {
                set before [string index $old $index]
                set after [string index $value $index]
                if {$before eq "1"} {
                    set high($code,$index) [expr {$high($code,$index) + $elapsed}]
                }
                if {$before ne $after && $before in {0 1} && $after in {0 1}} {
                    incr toggles($code,$index)
                }
            }
        } else {
            for {set index 0} {$index < $width} {incr index} {
                set high($code,$index) 0
                set toggles($code,$index) 0
            }
        }
        set last($code) $value
        set since($code) $time
    }
    close $channel
    if {$start eq "" || $time <= $start} {
        error "flow: $path holds no time span"
    }

    set span [expr {double($time - $start)}]
    set clocks ""
    dict for {code aliases} $names {
        if {[lsearch -index 0 $aliases CLK] >= 0 && [info exists toggles($code,0)]} {
            set clocks [expr {$toggles($code,0) / 2.0}]
        }
    }
    if {$clocks eq "" || $clocks < 1000} {
        error "flow: $path has too few CLK periods ($clocks)"
    }

    set found {}
    dict for {code aliases} $names {
        if {![info exists last($code)]} continue
        set old $last($code)
        foreach alias $aliases {
            lassign $alias name width msb lsb
            set step [expr {$msb >= $lsb ? -1 : 1}]
            for {set index 0} {$index < $width} {incr index} {
                set busy $high($code,$index)
                if {[string index $old $index] eq "1"} {
                    set busy [expr {$busy + $time - $since($code)}]
                }
                set bit [expr {$msb + $step * $index}]
                dict set found $name $bit [list [expr {$toggles($code,$index) / $clocks}] [expr {$busy / $span}]]
            }
        }
    }
    return $found
}

# Port activities come from the dump by name. Synthesis renames the inner
# nets, but each register keeps its RTL name (count[3]$_DFF_PN0_), so its Q
# takes the bit of that name. A register group that does not fit the RTL
# signal's width (a recoded state machine) is left to OpenSTA's propagation.
proc flow::power {vcd activities} {
    variable dir
    set json [file join $dir power_typical.json]
    file delete $json
    set log [flow::sta_run power_typical typical [string map [list @VCD@ [list $vcd] @ACTIVITIES@ [list $activities] @JSON@ [list $json]] {
read_vcd -scope matramp_ctrl_tb/dut/ctrl @VCD@
set activities @ACTIVITIES@
set groups {}
foreach register [all_registers -cells] {
    set name [get_full_name $register]
    if {![regexp {^(\w+)(?:\[(\d+)\])?\$_} $name -> signal bit]} {
        puts "activity: $name propagated"
        continue
    }
    if {$bit eq ""} { set bit 0 }
    dict lappend groups $signal [list $bit $register]
}
set annotated 0
dict for {signal members} $groups {
    set fits [dict exists $activities $signal]
    foreach member $members {
        if {$fits && ![dict exists $activities $signal [lindex $member 0]]} { set fits 0 }
    }
    if {!$fits} {
        puts "activity: $signal propagated, its registers do not match the RTL signal"
        continue
    }
    foreach member $members {
        lassign $member bit register
        lassign [dict get $activities $signal $bit] activity duty
        foreach pin [get_pins -of_objects $register -filter "direction == output"] {
            set port [get_property $pin lib_pin_name]
            if {$port eq "Q_N"} { set duty [expr {1.0 - $duty}] } elseif {$port ne "Q"} continue
            set_power_activity -pins $pin -activity $activity -duty $duty
            incr annotated
        }
    }
}
puts "activity: $annotated register outputs of [llength [all_registers -cells]] registers from the dump"
report_activity_annotation
report_power -digits 6
report_power -format json -digits 6 > @JSON@
}]]
    set power [json::json2dict [flow::slurp [flow::require $json]]]
    if {![dict exists $power Total total]} {
        error "flow: $json has no total"
    }
    set total [dict get $power Total total]
    if {![string is double -strict $total] || $total <= 0} {
        error "flow: the total power is '$total'"
    }
    if {![regexp -line {^activity: (\d+) register outputs} $log -> annotated] || $annotated == 0} {
        error "flow: no register took its activity from the dump, see [file join $dir power_typical.log]"
    }
    return [dict create total_uw [expr {$total * 1e6}] groups $power annotated $annotated]
}

flow::run_flow
foreach name {6_final.odb 6_final.gds 6_final.v 6_final.spef} {
    flow::require [file join $flow::results $name]
}
set counts [flow::violations]
set timing [dict create slow [flow::timing slow] fast [flow::timing fast]]
set vcd [flow::simulate]
set power [flow::power $vcd [flow::activities $vcd]]

set summary [open [file join $flow::dir flow_summary.txt] w]
puts $summary [format "router violations      %d" [dict get $counts router]]
puts $summary [format "antenna violating nets %d" [dict get $counts antenna]]
dict for {corner slacks} $timing {
    puts $summary [format "%-4s setup slack ns     %.4f" $corner [dict get $slacks setup]]
    puts $summary [format "%-4s hold slack ns      %.4f" $corner [dict get $slacks hold]]
}
foreach group {Sequential Combinational Clock} {
    puts $summary [format "typical %-13s uW %.4f" $group [expr {[dict get $power groups $group total] * 1e6}]]
}
puts $summary [format "typical total uW         %.4f" [dict get $power total_uw]]
puts $summary "register outputs from the testbench's dump: [dict get $power annotated]"
close $summary

# The router's count and the antenna count are judged as one figure, and each
# slack figure is the worse of setup and hold at its corner.
bench::figure violations [expr {[dict get $counts router] + [dict get $counts antenna]}]
foreach corner {slow fast} {
    bench::figure slack_${corner}_ns [tcl::mathfunc::min {*}[dict values [dict get $timing $corner]]]
}
bench::figure power_uw [dict get $power total_uw]
