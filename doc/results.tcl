# writes a results table from a whole signoff run into a document, between
# its markers: the block's run into README.md, or the crossing run into
# doc/crossings.rst
# usage: tclsh doc/results.tcl ?readme|crossings?
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
set target [expr {[llength $argv] ? [lindex $argv 0] : "readme"}]
switch -- $target {
    readme {
        set run [file join $root build signoff matramp spec]
        set document [file join $root README.md]
        set configs {signoff/matramp.limits.toml signoff/matramp.toml}
        set corners {tt ss_cold ff_hot}
    }
    crossings {
        set run [file join $root build signoff matramp_crossings spec]
        set document [file join $root doc crossings.rst]
        set configs {crossings/matramp_crossings.toml}
        set corners {ss_cold ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high}
    }
    default {
        error "results: no table '$target', only readme and crossings"
    }
}
set begin "results table: written by doc/results.tcl from the whole signoff run"
set end "end of results table"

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
set benchof {}
foreach config $configs {
    set name ""
    foreach line [split [slurp [file join $root $config]] \n] {
        if {[regexp {^\[\[spec\]\]} $line]} {
            set name ""
        } elseif {[regexp {^name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
        } elseif {$name ne "" && [regexp {^about\s*=\s*"([^"]+)"} $line -> value]} {
            dict set about $value $name
        } elseif {$name ne "" && [regexp {^figure\s*=\s*"([^".]+)\.} $line -> value]} {
            dict set benchof $name $value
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

# whether a bench ran on extracted cells: Magic names the devices of an
# extracted cell X0, X1 and so on, xschem by their symbols
proc origin {bench} {
    global run
    set folders [lsort [glob -nocomplain -type d [file join $run $bench *]]]
    if {![llength $folders] || ![file exists [file join [lindex $folders 0] cells.spice]]} {
        return ""
    }
    set extracted 0
    set cells 0
    set cell ""
    foreach line [split [slurp [file join [lindex $folders 0] cells.spice]] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} {
            incr cells
            set first 1
        } elseif {$cell ne "" && $first && [regexp {^[XxMm]} $line]} {
            set first 0
            if {[regexp {^X[0-9]+\s} $line]} {
                incr extracted
            }
        }
    }
    if {$extracted == 0} {
        return "schematic"
    }
    return [expr {$extracted == $cells ? "extracted layout" : "extracted core"}]
}

# distance of the worst value from the limit, in the limit's unit
proc margin {limit values} {
    set margin ""
    foreach {pattern sign} {{at least ([-0-9.e+]+)} 1 {at most ([-0-9.e+]+)} -1} {
        if {![regexp $pattern $limit -> bound]} {
            continue
        }
        foreach value $values {
            set distance [expr {$sign * ($value - $bound)}]
            if {$margin eq "" || $distance < $margin} {
                set margin $distance
            }
        }
    }
    return $margin
}

set table [list "| row | limit | [join $corners { | }] | margin | from | status |" \
    "|---|---|[string repeat ---| [llength $corners]]---|---|---|"]
if {$target eq "crossings"} {
    set table [list "" ".. csv-table::" "   :header: row, limit, [join $corners {, }], margin, from, status" ""]
}
dict for {name row} $rows {
    set cells {}
    set netlists {}
    set worst {}
    foreach corner $corners {
        if {[dict exists $values [list $name $corner]]} {
            lassign [dict get $values [list $name $corner]] value netlist
            lappend cells [format %.4g $value]
            lappend netlists $netlist
            lappend worst $value
        } else {
            lappend cells ""
        }
    }
    set unit [dict get $row unit]
    set distance [margin [dict get $row limit] $worst]
    if {$distance ne ""} {
        set distance [string trim "[format %.3g $distance] $unit"]
    }
    set from [join [lsort -unique $netlists] { and }]
    if {$target eq "readme" && [dict exists $benchof $name] && [llength $worst]} {
        set from [origin [dict get $benchof $name]]
        if {$from eq ""} {
            error "results: no cells.spice in the run folders of bench [dict get $benchof $name]"
        }
    }
    set fields [list $name "[dict get $row limit] $unit" {*}$cells $distance $from [dict get $row status]]
    if {$target eq "crossings"} {
        lappend table "   [join [lmap field $fields {string cat \" [string map {\" '} $field] \"}] {, }]"
    } else {
        lappend table "| [join $fields { | }] |"
    }
}

if {$target eq "crossings"} {
    lappend table ""
}

# the table replaces the one between the markers
set text [slurp $document]
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    error "results: $document has no results markers"
}
set first [expr {[string first \n $text $first] + 1}]
set last [string last \n $text $last]
set text [string cat [string range $text 0 [expr {$first - 1}]] \
    [join $table \n] \n [string range $text $last+1 end]]
set channel [open $document w]
puts -nonewline $channel $text
close $channel
