# writes the results table of README.md from the whole signoff run
# usage: tclsh doc/results.tcl ?run folder? ?readme?
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff matramp spec]}]
set readme [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root README.md]}]
set corners {tt ss_cold ff_hot}
set begin "<!-- results table: written by doc/results.tcl from the whole signoff run -->"
set end "<!-- end of results table -->"

proc slurp {path} {
    if {![file exists $path]} {
        error "results: $path is missing; run the whole signoff run first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# names and descriptions of the rows, from the configuration and its limits
set about {}
foreach config {signoff/matramp.limits.toml signoff/matramp.toml} {
    set name ""
    foreach line [split [slurp [file join $root $config]] \n] {
        if {[regexp {^\[\[spec\]\]} $line]} {
            set name ""
        } elseif {[regexp {^name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
        } elseif {$name ne "" && [regexp {^about\s*=\s*"([^"]+)"} $line -> value]} {
            dict set about $value $name
        }
    }
}

# limit and status of each row, as signoff printed them
set rows {}
foreach line [split [slurp [file join $run table.md]] \n] {
    set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
    if {[llength $cells] != 8 || [lindex $cells 0] in {Row ---}} {
        continue
    }
    lassign $cells text limit worst unit where least greatest status
    if {![dict exists $about $text]} {
        error "results: no row of the configuration is described as '$text'"
    }
    dict set rows [dict get $about $text] [dict create limit $limit unit $unit status $status]
}
if {![dict size $rows]} {
    error "results: [file join $run table.md] holds no rows"
}

# worst value of each row at each corner, over its mismatch samples
set values {}
set lines [split [string trim [slurp [file join $run values.csv]]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    error "results: values.csv starts with '[lindex $lines 0]'"
}
foreach line [lrange $lines 1 end] {
    lassign [::csv::split $line] name where value unit netlist
    if {![string is double -strict $value]} {
        error "results: value '$value' of row $name at $where is not a number"
    }
    set corner [lindex [split $where " ,"] 0]
    set high [expr {[dict exists $rows $name] && [string match "at most*" [dict get $rows $name limit]]}]
    set key [list $name $corner]
    if {![dict exists $values $key]} {
        dict set values $key [list $value $netlist]
    } else {
        set old [lindex [dict get $values $key] 0]
        if {($high && $value > $old) || (!$high && $value < $old)} {
            dict set values $key [list $value $netlist]
        }
    }
}

set table [list "| row | limit | [join $corners { | }] | from | status |" \
    "|---|---|[string repeat ---| [llength $corners]]---|---|"]
dict for {name row} $rows {
    set cells {}
    set netlists {}
    foreach corner $corners {
        if {[dict exists $values [list $name $corner]]} {
            lassign [dict get $values [list $name $corner]] value netlist
            lappend cells [format %.4g $value]
            lappend netlists $netlist
        } else {
            lappend cells ""
        }
    }
    set unit [dict get $row unit]
    lappend table "| $name | [dict get $row limit] $unit | [join $cells { | }] | [join [lsort -unique $netlists] {, }] | [dict get $row status] |"
}

# the table replaces the one between the markers
set text [slurp $readme]
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    error "results: $readme has no results markers"
}
set text [string cat [string range $text 0 [expr {$first + [string length $begin]}]] \
    [join $table \n] \n [string range $text $last end]]
set channel [open $readme w]
puts -nonewline $channel $text
close $channel
