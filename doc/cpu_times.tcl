# writes doc/cpu_time.rst: the CPU time of one run of each bench of the block's
# configuration at each corner, with as many runs as the whole signoff run makes.
# A bench with mismatch samples is also run with two samples (signoff sim takes
# no single one), and half the difference is the time of a sample run, which
# may skip figures of the nominal run.
# usage: tclsh doc/cpu_times.tcl ?parallel runs? ?benches to run again?
# with a list of benches, the others keep the times of their last runs in build/cpu
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set parallel [expr {[llength $argv] ? [lindex $argv 0] : 2}]
set again [lrange $argv 1 end]
set config signoff/matramp.toml
set corners {tt ss_cold ff_hot}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# benches, and the rows that use them with their samples and corners: a row
# without samples needs the nominal run, and one with samples as many seeded runs
proc count {table bench corner} {
    expr {[dict exists $table $bench $corner] ? [dict get $table $bench $corner] : 0}
}
set benches {}
set cornerless {}
set sampled {}
set nominal {}
foreach file [list signoff/matramp.limits.toml $config] {
    set section ""
    set fields {}
    foreach line [concat [split [slurp $file] \n] {[[end]]}] {
        if {[regexp {^\[\[(\w+)\]\]} $line -> next]} {
            if {$section eq "bench"} {
                lappend benches [dict get $fields name]
                if {[dict exists $fields no_corners]} {
                    lappend cornerless [dict get $fields name]
                }
            } elseif {$section eq "spec"} {
                set bench [lindex [split [dict get $fields figure] .] 0]
                set where [expr {[dict exists $fields corners] ? [dict get $fields corners] : $corners}]
                foreach corner $where {
                    if {[dict exists $fields samples]} {
                        dict set sampled $bench $corner [expr {max([dict get $fields samples], [count $sampled $bench $corner])}]
                    } else {
                        dict set nominal $bench $corner 1
                    }
                }
            }
            set section $next
            set fields {}
        } elseif {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            set value [string trim $value]
            if {[regexp {^"(.*)"$} $value -> text]} {
                set value $text
            } elseif {[regexp {^\[(.*)\]$} $value -> list]} {
                set value [lmap item [split $list ,] {string trim $item " \""}]
            }
            dict set fields $key $value
        }
    }
}

# one run of each bench at each corner, a few side by side; user and system
# time of the whole run, its ngspice processes included
set queue {}
foreach bench $benches {
    if {[llength $again] && $bench ni $again} {
        continue
    }
    foreach corner [expr {$bench in $cornerless ? {tt} : $corners}] {
        lappend queue [list $bench $corner 0]
        if {[count $sampled $bench $corner]} {
            lappend queue [list $bench $corner 2]
        }
    }
}
set running {}
set seconds {}
set sample_seconds {}
set failures {}
proc start {job} {
    global root running
    lassign $job bench corner samples
    set name ${bench}_$corner[expr {$samples ? "_sample" : ""}]
    set out [file join $root build cpu $name]
    file delete -force $out
    set log [file join $root build cpu $name.log]
    set times [file join $root build cpu $name.time]
    set script "/usr/bin/time -f 'cpu %U %S' -o '$times' signoff sim signoff/matramp.toml $bench --corner $corner --samples $samples --out '$out' > '$log' 2>&1"
    set channel [open "|[list sh -c $script]" r]
    fconfigure $channel -blocking 0
    dict set running $channel $job
}
file mkdir [file join $root build cpu]
while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $parallel} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    after 2000
    foreach channel [dict keys $running] {
        read $channel
        if {[eof $channel]} {
            catch {close $channel}
            dict unset running $channel
        }
    }
}

# user and system time of every run, and whether it exited non-zero; a
# sample's time is half of the run with two samples less the nominal run
proc seconds_of {name} {
    global root failures
    set times [file join $root build cpu $name.time]
    if {![file exists $times] || ![regexp {cpu ([0-9.]+) ([0-9.]+)} [slurp $times] -> user system]} {
        error "cpu_times: no time for $name in $times"
    }
    if {[string match "*exited with non-zero status*" [slurp $times]]} {
        lappend failures $name
    }
    expr {$user + $system}
}
foreach bench $benches {
    foreach corner [expr {$bench in $cornerless ? {tt} : $corners}] {
        set time [seconds_of ${bench}_$corner]
        dict set seconds $bench $corner $time
        if {[count $sampled $bench $corner]} {
            set sample [expr {([seconds_of ${bench}_${corner}_sample] - $time) / 2.0}]
            if {$sample <= 0} {
                error "cpu_times: the run of $bench at $corner with two samples took no longer than the nominal run"
            }
            dict set sample_seconds $bench $corner $sample
        }
    }
}

# the table
set lines {}
lappend lines "CPU time of the benches" "=======================" ""
lappend lines "Written by doc/cpu_times.tcl (make cpu-times), which runs each bench of" \
    "signoff/matramp.toml once at each corner with signoff sim and reads the user and" \
    "system time of each run. A bench with mismatch samples is also run with two" \
    "samples, and a cell gives the nominal run and, after the plus sign, one sample" \
    "run, half the difference of the two. The runs column counts the nominal and the" \
    "sample runs that the whole signoff run makes. A bench with no corners runs" \
    "once. The longest single run must stay under 10 minutes of one idle core and" \
    "the whole run under 150 CPU minutes. The runs went a few side by side on a shared" \
    "machine, which makes each read longer than on an idle core. psrr makes nine" \
    "ngspice runs, a quarter of the machine's cores at a time, and its figure is" \
    "their sum." ""
lappend lines ".. csv-table::" "   :header: bench, [join $corners {, }], runs, whole run (min)" ""
set total 0.0
foreach bench $benches {
    set cells {}
    set spent 0.0
    set counts {}
    foreach corner $corners {
        if {![dict exists $seconds $bench $corner]} {
            lappend cells ""
            lappend counts "0 + 0"
            continue
        }
        set time [dict get $seconds $bench $corner]
        set samples [count $sampled $bench $corner]
        set cell [format "%.0f s" $time]
        set spent [expr {$spent + $time * [count $nominal $bench $corner]}]
        if {$samples} {
            set sample [dict get $sample_seconds $bench $corner]
            append cell [format " + %.0f s" $sample]
            set spent [expr {$spent + $sample * $samples}]
        }
        lappend cells $cell
        lappend counts "[count $nominal $bench $corner] + $samples"
    }
    set total [expr {$total + $spent}]
    lappend lines "   $bench, [join $cells {, }], [join $counts { / }], [format %.1f [expr {$spent / 60}]]"
}
lappend lines "" "The benches that no row uses (runs 0) are not run by the whole signoff run." \
    "Their time is given for the crossing runs. The benches of the block come to" \
    "[format %.0f [expr {$total / 60}]] CPU minutes of the whole run. The drawn cells' own configurations" \
    "(extraction, DRC, LVS and their cell benches) and the planted faults are not" \
    "in the table."
# benches timed in earlier runs of the generator, an hour or more before the
# latest
set stamps [dict create]
foreach bench $benches {
    dict set stamps $bench [file mtime [file join $root build cpu ${bench}_tt.time]]
}
set latest [tcl::mathfunc::max {*}[dict values $stamps]]
set earlier [lmap bench $benches {
    if {[dict get $stamps $bench] > $latest - 3600} continue
    set bench
}]
if {[llength $earlier]} {
    lappend lines "" "The times of [join $earlier {, }] come from earlier runs of the generator than" \
        "the others, and a bench changed since then is timed as it was then."
}
# the whole CI run, timed from outside: /usr/bin/time -f 'ci cpu %U %S wall %e'
# on .ci/run, with lines 'cores N' and 'jobs N' (signoff's -j) added
set whole [file join $root build cpu whole_run.time]
if {[file exists $whole]} {
    if {![regexp {ci cpu ([0-9.]+) ([0-9.]+) wall ([0-9.]+)} [slurp $whole] -> user system wall]
        || ![regexp {cores ([0-9]+)} [slurp $whole] -> cores]
        || ![regexp {jobs ([0-9]+)} [slurp $whole] -> jobs]} {
        error "cpu_times: $whole is garbled"
    }
    lappend lines "" "A whole .ci/run on a clean clone (build, tcltest cases, the logic testbench" \
        "and signoff run on every configuration, planted faults included) took" \
        "[format %.0f [expr {($user + $system) / 60}]] CPU minutes and [format %.0f [expr {$wall / 60}]] minutes of wall time on $cores cores," \
        "with $jobs signoff jobs at once."
}
if {[llength $failures]} {
    lappend lines "" "These runs exited non-zero, because a row missed or the run failed (their logs" \
        "are in build/cpu): [join $failures {, }]."
}
set channel [open [file join $root doc cpu_time.rst] w]
puts $channel [join $lines \n]
close $channel
puts "cpu_times: [llength $failures] runs exited non-zero, doc/cpu_time.rst written"
