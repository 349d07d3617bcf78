# writes a results table from a whole signoff run into a document, between
# its markers: the block's run into README.md or doc/datasheet.rst, or the
# crossing run into doc/crossings.rst
# usage: tclsh doc/results.tcl ?readme|datasheet|crossings?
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
    datasheet {
        set run [file join $root build signoff matramp spec]
        set document [file join $root doc datasheet.rst]
        set configs {signoff/matramp.limits.toml signoff/matramp.toml}
        set corners {tt ss_cold ff_hot}
        set pending [file join $root signoff pending]
    }
    crossings {
        set run [file join $root build signoff matramp_crossings spec]
        set document [file join $root doc crossings.rst]
        set configs {crossings/matramp_crossings.toml}
        set corners {ss_cold ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high}
    }
    default {
        error "results: no table '$target', only readme, datasheet and crossings"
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

# rows of the configuration in their order, with their limits
set config {}
set about {}
foreach file $configs {
    set section ""
    set name ""
    foreach line [split [slurp [file join $root $file]] \n] {
        if {[regexp {^\[\[?([a-z_]+)\]} $line -> section]} {
            set name ""
        } elseif {$section ne "spec"} {
            continue
        } elseif {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            dict set config $name [dict create bench "" unit "" stretch 0]
        } elseif {$name eq ""} {
            continue
        } elseif {[regexp {^about\s*=\s*"([^"]+)"} $line -> value]} {
            dict set about $value $name
        } elseif {[regexp {^figure\s*=\s*"([^".]+)\.} $line -> value]} {
            dict set config $name bench $value
        } elseif {[regexp {^(min|max)\s*=\s*(\S+)} $line -> key value]} {
            dict set config $name $key $value
        } elseif {[regexp {^unit\s*=\s*"([^"]*)"} $line -> value]} {
            dict set config $name unit $value
        } elseif {[regexp {^stretch\s*=\s*true} $line]} {
            dict set config $name stretch 1
        }
    }
}
if {![dict size $config]} {
    error "results: no \[\[spec\]\] rows in $configs"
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

# a row that the run predates is not measured, with the limit of the configuration
dict for {name row} $config {
    if {[dict exists $rows $name]} {
        continue
    }
    set bounds {}
    if {[dict exists $row min]} {
        lappend bounds "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend bounds "at most [dict get $row max]"
    }
    set status [expr {[dict get $row stretch] ? "not measured (stretch)" : "not measured"}]
    dict set rows $name [dict create limit [join $bounds {, }] unit [dict get $row unit] status $status]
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
        error "results: no cells.spice in the run folders of bench $bench"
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

# what a row's figure was computed on: the model's rows come from the model
# even though its bench simulates the block for the parameters
proc source {bench name} {
    switch -- $bench {
        model {
            if {[string match *agreement* $name]} {
                return "model against [origin $bench]"
            }
            return "model"
        }
        logic {
            return "RTL on the model"
        }
        flow {
            return "routed logic, extracted"
        }
        noise {
            return "[origin $bench], .noise estimate"
        }
        default {
            return [origin $bench]
        }
    }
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

# open items of the datasheet, in the groups that the pending list's comments name
proc open_items {path} {
    set groups {}
    set group "open items"
    set number 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        incr number
        if {[string index $line 0] eq "#"} {
            set group [string trim [string range $line 1 end]]
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "results: line $number of $path has an item without a reason"
        }
        dict lappend groups $group [list $key $reason]
    }
    return $groups
}

proc pending_row {items name} {
    foreach {group entries} $items {
        foreach entry $entries {
            set key [lindex $entry 0]
            if {$key eq $name || [string match $key "matramp:spec:$name"]} {
                return 1
            }
        }
    }
    return 0
}

proc rst_field {text} {
    return "\"[string map {\" '} $text]\""
}

if {$target eq "datasheet"} {
    set items [open_items $pending]
}

set header [list row]
if {$target eq "datasheet"} {
    lappend header bench
}
lappend header limit {*}$corners margin from status
switch -- $target {
    readme {
        set table [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    }
    default {
        set table [list "" ".. csv-table::" "   :header: [join $header {, }]" ""]
    }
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
        # a value at the limit reads 0, not -0
        if {$distance == 0} {
            set distance 0
        }
        set distance [string trim "[format %.3g $distance] $unit"]
    }
    set from [join [lsort -unique $netlists] { and }]
    set bench [expr {[dict exists $config $name] ? [dict get $config $name bench] : ""}]
    if {$target ne "crossings" && $bench ne "" && [llength $worst]} {
        set from [source $bench $name]
    }
    set status [dict get $row status]
    if {$target eq "datasheet"} {
        set status [string map {" on the schematic" ""} $status]
        if {[pending_row $items $name]} {
            if {[string index $status end] eq ")"} {
                set status "[string range $status 0 end-1], open item)"
            } else {
                append status " (open item)"
            }
        }
    }

    set fields [list $name]
    if {$target eq "datasheet"} {
        lappend fields $bench
    }
    lappend fields [string trim "[dict get $row limit] $unit"] {*}$cells $distance $from $status
    if {$target eq "readme"} {
        lappend table "| [join $fields { | }] |"
    } else {
        lappend table "   [join [lmap field $fields {rst_field $field}] {, }]"
    }
}

# The logic's power is no row, since the supply row is taken on transistors
# with the logic in d_cosim, so it is read from the flow bench's own output.
if {$target eq "datasheet"} {
    set power {}
    foreach log [lsort [glob -nocomplain [file join $run flow * command.log]]] {
        set found 0
        foreach line [split [slurp $log] \n] {
            if {[regexp {^power_uw\s*=\s*(\S+)} $line -> value]} {
                if {![string is double -strict $value]} {
                    error "results: power_uw '$value' in $log is not a number"
                }
                lappend power $value
                set found 1
            }
        }
        if {!$found} {
            error "results: $log holds no power_uw"
        }
    }
    set cells [lmap corner $corners {expr {$corner eq "tt" && [llength $power] ? [format %.4g [tcl::mathfunc::max {*}$power]] : ""}}]
    set fields [list logic_power flow "none, uW" {*}$cells "" \
        [expr {[llength $power] ? "routed logic, extracted" : ""}] \
        [expr {[llength $power] ? "printed" : "not measured"}]]
    lappend table "   [join [lmap field $fields {rst_field $field}] {, }]"
}

if {$target ne "readme"} {
    lappend table ""
}

# each generated part replaces the one between its markers
proc replace {text begin end lines document} {
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "results: $document has no markers '$begin'"
    }
    set first [expr {[string first \n $text $first] + 1}]
    set last [string last \n $text $last]
    return [string cat [string range $text 0 [expr {$first - 1}]] \
        [join $lines \n] \n [string range $text $last+1 end]]
}

set text [replace [slurp $document] $begin $end $table $document]

if {$target eq "datasheet"} {
    set lines {}
    foreach {group entries} $items {
        lappend lines "" ".. csv-table:: [string toupper [string index $group 0]][string range $group 1 end]" \
            "   :header: item, state" "   :widths: 25, 75" ""
        foreach entry $entries {
            lappend lines "   [join [lmap field $entry {rst_field $field}] {, }]"
        }
    }
    lappend lines ""
    set text [replace $text "open items: written by doc/results.tcl from signoff/pending" \
        "end of open items" $lines $document]
}

set channel [open $document w]
puts -nonewline $channel $text
close $channel
