package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build results-test]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a project tree with the generator, a small configuration and a whole run;
# each entry of changes replaces one file, and an empty text removes it
proc tree {{changes {}}} {
    global root scratch
    file delete -force $scratch
    file mkdir [file join $scratch doc]
    file copy [file join $root doc results.tcl] [file join $scratch doc results.tcl]

    set files [dict create]
    dict set files signoff/matramp.limits.toml {kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 2
unit = "dB"
about = "gain of the amplifier"

[[spec]]
name = "ripple"
figure = "amp.ripple_mv"
max = 2.5
unit = "mV"
samples = 2
about = "ripple at the output"

[[spec]]
name = "dnl"
figure = "model.dnl_lsb"
max = 0.05
unit = "LSB"
about = "histogram DNL of the model"
}
    dict set files signoff/matramp.toml {include = "signoff/matramp.limits.toml"

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[spec]]
name = "late"
figure = "flow.slack_ns"
min = 0
unit = "ns"
about = "a row that the run predates"
}
    dict set files signoff/pending {# rows of the specification not met or not built

matramp:spec:dnl     not built. The model does not exist yet.

# cells not built
later_work           not built. Named as later work.
}
    set spec build/signoff/matramp/spec
    dict set files $spec/table.md {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of the amplifier | at least 2 | 1.5 | dB | ff_hot sample 2 | 1.5 | 5 | missed on the schematic |
| ripple at the output | at most 2.5 | 2 | mV | tt sample 2 | 1 | 2 | met on the schematic |
| histogram DNL of the model | at most 0.05 |  | LSB |  |  |  | not measured |
}
    dict set files $spec/values.csv {row,where,value,unit,netlist
gain,tt,3.0,dB,schematic
gain,ss_cold sample 1,3.0,dB,schematic
gain,ss_cold sample 2,5.0,dB,schematic
gain,ff_hot sample 1,5.0,dB,schematic
gain,ff_hot sample 2,1.5,dB,schematic
ripple,tt sample 1,1.0,mV,schematic
ripple,tt sample 2,2.0,mV,schematic
ripple,ss_cold sample 1,2.0,mV,schematic
ripple,ss_cold sample 2,1.0,mV,schematic
}
    dict set files $spec/amp/tt/cells.spice {.subckt drawn a b
X0 a b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt symbol a b
xm1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
}
    dict set files doc/datasheet.rst {before
.. results table: written by doc/results.tcl from the whole signoff run
.. end of results table
between
.. open items: written by doc/results.tcl from signoff/pending
.. end of open items
after
}
    dict set files README.md {before
<!-- results table: written by doc/results.tcl from the whole signoff run -->
<!-- end of results table -->
after
}

    foreach {path text} $changes {
        dict set files $path $text
    }
    dict for {path text} $files {
        if {$text ne ""} {
            write [file join $scratch $path] $text
        }
    }
}

# the generator's exit and what it wrote or said
proc generate {target} {
    global scratch
    if {[catch {exec tclsh [file join $scratch doc results.tcl] $target 2>@1} output]} {
        return "error: [lindex [split $output \n] 0]"
    }
    return [list ok [slurp [file join $scratch [expr {$target eq "readme" ? "README.md" : "doc/datasheet.rst"}]]]]
}

proc line_of {text row} {
    foreach line [split $text \n] {
        if {[string match "   \"$row\",*" $line] || [string match "| $row |*" $line]} {
            return [string trim $line]
        }
    }
    return ""
}

test results-1.1 {lowest sample of a minimum row and highest of a maximum row, in both orders} -setup {
    tree
} -body {
    lassign [generate datasheet] status text
    list $status [line_of $text gain] [line_of $text ripple]
} -result [list ok \
    {"gain", "amp", "at least 2 dB", "3", "3", "1.5", "-0.5 dB", "extracted core", "missed"} \
    {"ripple", "amp", "at most 2.5 mV", "2", "2", "", "0.5 mV", "extracted core", "met"}]

test results-1.2 {a bench on schematics alone} -setup {
    tree [list build/signoff/matramp/spec/amp/tt/cells.spice ".subckt symbol a b\nxm1 a b b b nfet w=1 l=1\n.ends\n"]
} -body {
    lassign [generate datasheet] status text
    list $status [line_of $text gain]
} -result [list ok {"gain", "amp", "at least 2 dB", "3", "3", "1.5", "-0.5 dB", "schematic", "missed"}]

test results-1.3 {an unrun model row and a row that the run predates are not measured} -setup {
    tree
} -body {
    lassign [generate datasheet] status text
    list $status [line_of $text dnl] [line_of $text late]
} -result [list ok \
    {"dnl", "model", "at most 0.05 LSB", "", "", "", "", "", "not measured (open item)"} \
    {"late", "flow", "at least 0 ns", "", "", "", "", "", "not measured"}]

test results-1.4 {open items grouped as in the pending list} -setup {
    tree
} -body {
    lassign [generate datasheet] status text
    list $status [regexp -all {csv-table:: Rows of the specification not met or not built} $text] \
        [regexp -all {csv-table:: Cells not built} $text] \
        [string match {*"later_work", "not built. Named as later work."*} $text] \
        [string match "*\nbetween\n*\nafter\n" $text]
} -result {ok 1 1 1 1}

test results-1.5 {logic power from the flow bench's output} -setup {
    tree [list build/signoff/matramp/spec/flow/tt/command.log "routed\npower_uw = 12.5\n"]
} -body {
    lassign [generate datasheet] status text
    list $status [line_of $text logic_power]
} -result [list ok {"logic_power", "flow", "none, uW", "12.5", "", "", "", "routed logic, extracted", "printed"}]

test results-1.6 {README table in Markdown} -setup {
    tree
} -body {
    lassign [generate readme] status text
    list $status [line_of $text gain]
} -result [list ok {| gain | at least 2 dB | 3 | 3 | 1.5 | -0.5 dB | extracted core | missed on the schematic |}]

test results-2.1 {a flow output without its power fails} -setup {
    tree [list build/signoff/matramp/spec/flow/tt/command.log "routed\n"]
} -body {
    generate datasheet
} -match glob -result {error: *holds no power_uw*}

test results-2.2 {missing values fail} -setup {
    tree [list build/signoff/matramp/spec/values.csv ""]
} -body {
    generate datasheet
} -match glob -result {error: *values.csv is missing*}

test results-2.3 {a garbled value fails} -setup {
    tree [list build/signoff/matramp/spec/values.csv "row,where,value,unit,netlist\ngain,tt,3.O,dB,schematic\n"]
} -body {
    generate datasheet
} -match glob -result {error: *value '3.O' of row gain at tt is not a number*}

test results-2.4 {a row that the configuration does not describe fails} -setup {
    tree [list build/signoff/matramp/spec/table.md "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n| noise of nothing | at most 1 | 1 | uV | tt | 1 | 1 | met |\n"]
} -body {
    generate datasheet
} -match glob -result {error: *no row of the configuration is described as 'noise of nothing'*}

test results-2.5 {a measured bench without its cells fails} -setup {
    tree
    file delete -force [file join $scratch build signoff matramp spec amp]
} -body {
    generate datasheet
} -match glob -result {error: *no cells.spice in the run folders of bench amp*}

test results-2.6 {a datasheet without the open items markers fails} -setup {
    tree [list doc/datasheet.rst "before\n.. results table: written by doc/results.tcl from the whole signoff run\n.. end of results table\n"]
} -body {
    generate datasheet
} -match glob -result {error: *has no markers 'open items*}

test results-2.7 {an unknown target fails} -setup {
    tree
} -body {
    generate plots
} -match glob -result {error: *no table 'plots'*}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
