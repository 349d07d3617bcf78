namespace eval bench {
    variable root [pwd]

    # charge tolerance of the decks that clock the comparator through a ramp
    # (top and psrr): its edges set their time step through it. 3e-14 against
    # the default 1e-14 takes a quarter off the top run and moves OUT by 3 uV,
    # and the psrr ripple by 1.5 uV at most; 1e-13 makes false decisions (see
    # the note on the top bench's run time)
    variable clocked_chgtol 3e-14
}
lappend auto_path [file join $bench::root measure]
package require matramp::measure

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set, so this bench must run through signoff"
    }
    return $::env($name)
}

proc bench::dir {} {
    return [bench::env SIGNOFF_DIR]
}

proc bench::vdd {} {
    return [bench::env SIGNOFF_VDD]
}

# a deck with the corner's header, the cells and the upper levels
proc bench::deck {name title body} {
    variable root
    set path [file join [bench::dir] $name.sp]
    set out [open $path w]
    puts $out $title
    puts $out ".include [bench::env SIGNOFF_HEADER]"
    puts $out ".include [bench::env SIGNOFF_NETLIST]"
    puts $out ".include [file join $root spice matramp_integrator.spice]"
    puts $out ".include [file join $root spice matramp_analog.spice]"
    # klu takes about a third off a transient of the whole block; it breaks
    # .noise, which no command bench runs
    puts $out ".options num_threads=1 reltol=1e-4 klu"
    puts $out $body
    puts $out ".end"
    close $out
    return $path
}

# ngspice in the run folder; an error line, a non-zero exit or a hang voids the
# run. Its notes go to stderr, which is kept apart so that they cannot split a
# result line.
proc bench::run {name {minutes 30}} {
    set dir [bench::dir]
    set log [file join $dir $name.log]
    set errors [file join $dir $name.err]
    set here [pwd]
    cd $dir
    set failed [catch {exec timeout [expr {$minutes * 60}] ngspice -b $name.sp > $log 2> $errors} message]
    cd $here
    if {$failed} {
        error "bench: ngspice failed on $name.sp ($message), see $log"
    }
    set texts {}
    foreach file [list $log $errors] {
        set channel [open $file]
        lappend texts [read $channel]
        close $channel
    }
    foreach text $texts {
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector} $line]} {
                error "bench: ngspice reported '[string trim $line]' in $dir"
            }
        }
    }
    return [lindex $texts 0]
}

# ngspice runs for a bench that makes several at once: a quarter of the
# machine, because signoff runs up to four benches side by side. signoff sets
# OMP_NUM_THREADS=1, which nproc would report instead of the cores.
proc bench::parallel {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
        error "bench: nproc gave no number of cores ($cores)"
    }
    return [expr {max(1, $cores / 4)}]
}

# fcopy's end of a run: its name, and the copy's error if it had one
proc bench::copied {name bytes {error ""}} {
    variable finished [list $name $error]
}

# decks side by side in the run folder, at most PARALLEL at once and each
# waited for; a failure of any of them voids them all, with the same log
# checks as a single run. Returns the logs in the order of the names.
proc bench::run_all {names {minutes 30} {parallel ""}} {
    variable finished
    if {$parallel eq ""} {
        set parallel [bench::parallel]
    }
    set dir [bench::dir]
    set here [pwd]
    set waiting $names
    set running [dict create]
    set failures {}
    cd $dir
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $parallel && ![llength $failures]} {
            set waiting [lassign $waiting name]
            set log [open $name.log w]
            set command [list | timeout [expr {$minutes * 60}] ngspice -b $name.sp 2> $name.err]
            if {[catch {open $command r} channel]} {
                close $log
                lappend failures "$name.sp did not start ($channel)"
                break
            }
            fcopy $channel $log -command [list bench::copied $name]
            dict set running $name [list $channel $log]
        }
        if {![dict size $running]} {
            break
        }
        vwait ::bench::finished
        lassign $finished name error
        lassign [dict get $running $name] channel log
        close $log
        if {[catch {close $channel} message]} {
            lappend failures "ngspice failed on $name.sp ($message), see [file join $dir $name.log]"
        } elseif {$error ne ""} {
            lappend failures "the log of $name.sp was not written ($error)"
        }
        dict unset running $name
    }
    cd $here
    if {[llength $failures]} {
        error "bench: [join $failures {, and }]"
    }

    set logs {}
    foreach name $names {
        set texts {}
        foreach file [list $name.log $name.err] {
            set channel [open [file join $dir $file]]
            lappend texts [read $channel]
            close $channel
        }
        foreach text $texts {
            foreach line [split $text \n] {
                if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector} $line]} {
                    error "bench: ngspice reported '[string trim $line]' in [file join $dir $name.log]"
                }
            }
        }
        lappend logs [lindex $texts 0]
    }
    return $logs
}

# results that a deck echoes as "result NAME = VALUE"
proc bench::results {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^result\s+(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "bench: result $name is not a number: '$value'"
            }
            dict set values $name $value
        }
    }
    return $values
}

proc bench::result {values name} {
    if {![dict exists $values $name]} {
        error "bench: the run printed no result $name"
    }
    return [dict get $values $name]
}

# a figure for signoff, on stdout and nowhere else
proc bench::figure {name value} {
    if {![string is double -strict $value]} {
        error "bench: figure $name is not a number: '$value'"
    }
    puts stdout [format "%s = %.6g" $name $value]
}

proc bench::note {text} {
    puts stderr $text
}

# a SystemVerilog testbench for Icarus; the model goes first among the files,
# so that its timescale holds for matramp_ctrl too
proc bench::iverilog {tag top image files} {
    variable root
    set sources [lmap file $files {file join $root $file}]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s $top -o $image {*}$sources 2>@1} message]} {
        error "$tag: iverilog failed: $message"
    }
    return $image
}

# one run of a testbench into NAME.log: its "TAG: KEY = VALUE" lines, each at
# most once, and its FAIL lines, or an error on a failed run or a fatal line
proc bench::testbench {tag name command} {
    set log [file join [bench::dir] $name.log]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        error "$tag: the $name run failed ($message), see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set values [dict create]
    set fails {}
    foreach line [split $text \n] {
        if {[regexp {^(FATAL|ERROR|VVP ERROR|%Error)} $line]} {
            error "$tag: the $name run reported '$line', see $log"
        }
        if {[regexp {^FAIL } $line]} {
            lappend fails $line
        }
        if {[regexp "^$tag: (\\S+) = (\\S+)\$" $line -> key value]} {
            if {[dict exists $values $key]} {
                error "$tag: the $name run printed $key twice, see $log"
            }
            dict set values $key $value
        }
    }
    dict create values $values fails $fails log $log
}

# sink current of every trim code at the virtual ground, and the feedback capacitor

# The ladder, comparator, bias and sink lead the deck as they lead
# matramp_analog, so that a mismatch sample draws the same values for them.
# The groups of the sink meet only at OUT, held here at 0.4 V, and at the bias
# gates, so every code draws the current of no group plus that of each group it
# turns on. Seven operating points stand in for 64, and agree with one point
# a code to within 8 ppm at tt, ff_hot and a mismatch sample at tt.
proc bench::trim_search {} {
    set vdd [bench::vdd]
    set body [string map [list @VDD@ $vdd] {
xladder vref 0 cref vg vdd 0 matramp_ladder
xcomparator vg cref 0 0 cmp vdd 0 matramp_comparator
xbias ibias nbias ncas pbias vdd 0 matramp_bias
xsink sink nbias ncas trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 matramp_sink
vdd vdd 0 {vdd}
vref vref 0 {vref}
iref 0 src {ibias}
rref src ibias 1k
vsum sink 0 0.4
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vcap top 0 dc 0 ac 1
xcap top 0 matramp_cap
.control
op
let current = -i(vsum)
echo "result group_none = $&current"
foreach bit 0 1 2 3 4 5
  alter vt$bit dc = @VDD@
  op
  let current = -i(vsum)
  echo "result group$bit = $&current"
  alter vt$bit dc = 0
end
ac lin 1 1meg 1meg
let cf = -imag(i(vcap))/(2*pi*1e6)
echo "result cf = $&cf"
.endc
}]
    bench::deck trim_search "matramp trim search: sink current of each group" $body
    set values [bench::results [bench::run trim_search]]
    set none [bench::result $values group_none]
    set groups {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend groups [expr {[bench::result $values group$bit] - $none}]
    }
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        set current $none
        for {set bit 0} {$bit < 6} {incr bit} {
            if {($code >> $bit) & 1} {
                set current [expr {$current + [lindex $groups $bit]}]
            }
        }
        lappend currents $current
    }
    return [dict create currents $currents cf [bench::result $values cf]]
}

# the code that the search holds at this corner and sample, and its slope
proc bench::trimmed {} {
    set search [bench::trim_search]
    set currents [dict get $search currents]
    set capacitance [dict get $search cf]
    set code [::matramp::measure::trim_pick $currents $capacitance]
    set slope [expr {[lindex $currents $code] / $capacitance}]
    bench::note "trim search holds code $code, [format %.4g [expr {$slope * 1e-6}]] V/us"
    return [dict create code $code slope $slope currents $currents cf $capacitance]
}

# supply, reference and bias current of the bench
proc bench::sources {{supply "{vdd}"}} {
    return "
vdd vdd 0 $supply
vref vref_source 0 {vref}
rref vref_source vref 100
iref 0 ibias {ibias}
rbias ibias 0 1g
"
}

# the analog block with the logic's input and the sampling load on OUT. It
# goes ahead of the drivers' instances in every deck: ngspice draws mismatch
# in the order of the deck, so the block then draws what the trim search drew
proc bench::dut {{load "cload out 0 2p"}} {
    return "
xdut out vref ibias clk trim5 trim4 trim3 trim2 trim1 trim0 rst stop tapsel cmpen cmp vdd 0 matramp_analog
ccmp cmp 0 5f
$load
"
}

# the samples of a wave from a time on
proc bench::after {wave time} {
    set part {}
    foreach sample $wave {
        if {[lindex $sample 0] >= $time} {
            lappend part $sample
        }
    }
    return $part
}

# stimulus: kit inverters on the block's own supply drive every digital input,
# so a supply sine reaches the clock and switch drivers as it would on chip
proc bench::drivers {} {
    return {
.subckt driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
.ends driver
}
}

# clock edges rise at 0.25 us and every 0.5 us after it
proc bench::clock_edge {time} {
    return [expr {0.25e-6 + 0.5e-6 * ceil(($time - 0.25e-6) / 0.5e-6)}]
}

# a digital input from a list of {time level} events, through a driver
proc bench::digital {name node events} {
    set points [list 0 [expr {[lindex $events 0 1] ? 0 : "{vdd}"}]]
    foreach event [lrange $events 1 end] {
        lassign $event time level
        set time [expr {$time + 5e-9}]
        set before [expr {[lindex $points end] eq "0" ? 0 : "{vdd}"}]
        set after [expr {$level ? 0 : "{vdd}"}]
        lappend points [format %.4e $time] $before [format %.4e [expr {$time + 2e-9}]] $after
    }
    return "v$name ${name}_in 0 pwl([join $points { }])\nxd$name ${name}_in $node vdd 0 driver\n"
}

proc bench::clock {node} {
    return "vclock clock_in 0 pulse({vdd} 0 0.25u 2n 2n 248n 500n)\nxdclock clock_in $node vdd 0 driver\n"
}

proc bench::trim_inputs {code} {
    set text ""
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        append text [bench::digital trim$bit trim$bit [list [list 0 [expr {($code >> $bit) & 1}]]]]
    }
    return $text
}

# a trial-like ramp that moves tapsel to tap 23, a reset that returns it to
# tap 9, then a full ramp of 104 clocks; without the trial, the reset and the
# full ramp alone. Returns the events and the key times.
proc bench::ramp_sequence {slope {clocked 0} {trial 1}} {
    set release1 4.25e-6
    if {$trial} {
        set tap [bench::clock_edge [expr {$release1 + 0.05 / $slope + 1.0e-6}]]
        set reset2 [bench::clock_edge [expr {$release1 + 0.75 / $slope + 1.0e-6}]]
        set release2 [expr {$reset2 + 4.0e-6}]
        set tapsel [list {0 0} [list $tap 1] [list $reset2 0]]
        set rst [list {0 1} [list $release1 0] [list $reset2 1] [list $release2 0]]
        set cmpen [list {0 0} {2.75e-6 1} [list $reset2 0] [list [expr {$release2 - 1.5e-6}] $clocked]]
    } else {
        set reset2 0
        set release2 $release1
        set tap [bench::clock_edge [expr {$release1 + 0.05 / $slope + 1.0e-6}]]
        set tapsel [list {0 0} [list $tap $clocked]]
        set rst [list {0 1} [list $release1 0]]
        set cmpen [list {0 0} [list 2.75e-6 $clocked]]
    }
    set stop [expr {$release2 + 52.0e-6}]
    return [dict create rst $rst stop [list {0 0} [list $stop 1]] tapsel $tapsel cmpen $cmpen \
        release1 $release1 tap $tap reset2 $reset2 release2 $release2 stop_time $stop end [expr {$stop + 0.5e-6}]]
}

proc bench::ramp_inputs {sequence} {
    set text ""
    foreach signal {rst stop tapsel cmpen} {
        append text [bench::digital $signal $signal [dict get $sequence $signal]]
    }
    return $text
}
