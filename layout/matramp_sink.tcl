drc off

# drawing helpers, in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# vias are painted last, so that no wire drawn later covers one
set vias {}
proc via1 {x y} {
    lappend ::vias [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
}
proc via2 {x y} {
    lappend ::vias [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]
}
proc flush_vias {} {
    foreach via $::vias {rect {*}$via}
    set ::vias {}
}

# metal 1 to metal 3 at one point, the metal 3 pad reaching down by drop
proc stack {x y {drop 0.2}} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - $drop}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1 $x $y
    via2 $x $y
}

# substrate and well ties along a strip 0.41 um high
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y $x2 [expr {$y + 0.41}]
    rect li [expr {$x1 + 0.12}] [expr {$y + 0.04}] [expr {$x2 - 0.12}] [expr {$y + 0.37}]
    rect m1 $x1 $y $x2 [expr {$y + 0.41}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
}

# kit device placed by its channel centre (flip h puts the drain on the east)
set generated [dict create]
proc device {model x y flip args} {
    set params [dict merge {nf 1 guard 0 topc 1 botc 1} $args]
    set key [list $model $params]
    if {![dict exists $::generated $key]} {
        box 0 0 0 0
        magic::gencell sky130::$model probe {*}$params
        select cell probe
        set def [instance list celldef]
        delete

        # the generated cell is centred on its bounding box, not on the channel
        load $def
        select top cell
        select clear
        select area [expr {[string match *pfet* $model] ? "pfet" : "nfet"}]
        lassign [select bbox] x1 y1 x2 y2
        load $::cell
        dict set ::generated $key [list $def [expr {-($y1 + $y2) * 0.0025}]]
    }
    lassign [dict get $::generated $key] def offset
    set yc [expr {$y + $offset}]
    box [format %.3fum $x] [format %.3fum $yc] [format %.3fum $x] [format %.3fum $yc]
    if {$flip eq "h"} {getcell $def h child 0 0} else {getcell $def child 0 0}
}

proc begin {name} {
    load $name
    set ::cell $name
}

# unit: cascode 2.5 um above its lower device, each W 2 L 4
set unit_params {w 2 l 4}
set cascode_y 2.5

proc unit_devices {} {
    device sky130_fd_pr__nfet_01v8 0 0 - {*}$::unit_params topc 0
    device sky130_fd_pr__nfet_01v8 0 $::cascode_y h {*}$::unit_params botc 0
    # middle node on the west
    rect m1 -2.26 1.0 -2.03 1.5
}

# active unit: lower gate to the NBIAS lane, lower source to VSS, cascode drain to OUT
begin matramp_sink_unit
unit_devices
rect m1 -0.2 -1.44 0.2 -1.11
rect m1 1.94 -0.94 2.26 -0.61
rect m1 1.94 3.06 2.26 3.39
foreach y {-1.275 -0.775} x {0 2.1} {
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
}
rect m2 1.94 3.065 2.26 3.385
via1 2.1 3.225
flush_vias

# dummy unit: every terminal on VSS
begin matramp_sink_dummy
unit_devices
rect m1 -2.26 -1.39 -1.90 -0.9
rect m1 1.90 -1.39 2.26 -0.9
rect m1 -2.26 3.4 -1.90 3.89
rect m1 1.90 3.4 2.26 3.89
rect m1 1.94 -0.94 2.26 -0.61
rect m2 1.94 -0.935 2.26 -0.615
via1 2.1 -0.775
flush_vias

# trim switch: two inverters, then the pair that sets the cascode gate to NCAS or VSS
begin matramp_sink_switch
set inv1 1.2
set inv2 2.8
set off_switch 4.8
set on_switch 7.4
set nrow 1.6
set prow 3.1
set rail [expr {$prow + 1.25}]
set width 9.2
set inverter_n {w 0.42 l 0.15}
set inverter_p {w 0.84 l 0.15}
set switch_n {w 0.42 l 1.5}

device sky130_fd_pr__nfet_01v8 $inv1 $nrow - {*}$inverter_n topc 0
device sky130_fd_pr__pfet_01v8 $inv1 $prow - {*}$inverter_p topc 0 botc 0
device sky130_fd_pr__nfet_01v8 $inv2 $nrow - {*}$inverter_n topc 0 botc 0
device sky130_fd_pr__pfet_01v8 $inv2 $prow - {*}$inverter_p botc 0
device sky130_fd_pr__nfet_01v8 $off_switch $nrow - {*}$switch_n botc 0
device sky130_fd_pr__nfet_01v8 $on_switch $nrow - {*}$switch_n topc 0

# inverter gates joined across the well edge
foreach x [list $inv1 $inv2] {
    rect poly [expr {$x - 0.075}] 1.85 [expr {$x + 0.075}] [expr {$prow - 0.5}]
}

# rails, substrate and well ties
tap p 0 $width 0
tap n 0.5 3.5 $rail
rect m1 0 $rail $width [expr {$rail + 0.41}]
rect nwell 0.32 [expr {$prow - 0.92}] 3.68 [expr {$rail + 0.59}]

# trim input to the first inverter
rect m1 0 1.0 [expr {$inv1 + 0.145}] 1.23
stack 0.35 1.115 0.44

# inverter outputs, sources to the rails
foreach x [list $inv1 $inv2] {
    rect m1 [expr {$x - 0.335}] 1.39 [expr {$x - 0.105}] [expr {$prow + 0.42}]
    rect m1 [expr {$x + 0.105}] 1.39 [expr {$x + 0.6}] 1.81
    rect m1 [expr {$x + 0.37}] 0.41 [expr {$x + 0.6}] 1.81
    rect m1 [expr {$x + 0.105}] [expr {$prow - 0.42}] [expr {$x + 0.6}] [expr {$prow + 0.42}]
    rect m1 [expr {$x + 0.37}] [expr {$prow - 0.42}] [expr {$x + 0.6}] [expr {$rail + 0.41}]
}

# off: first inverter to the second and to the VSS switch
rect m1 [expr {$inv1 - 0.425}] 1.955 [expr {$inv1 - 0.105}] 2.275
via1 [expr {$inv1 - 0.265}] 2.115
rect m2 [expr {$inv1 - 0.425}] 1.955 [expr {$off_switch + 0.2}] 2.275
rect m2 [expr {$inv2 - 0.16}] 1.955 [expr {$inv2 + 0.16}] [expr {$prow + 0.9}]
rect m1 [expr {$inv2 - 0.145}] [expr {$prow + 0.58}] [expr {$inv2 + 0.145}] [expr {$prow + 0.9}]
via1 $inv2 [expr {$prow + 0.74}]
rect m1 [expr {$off_switch - 0.2}] 1.955 [expr {$off_switch + 0.2}] 2.275
via1 $off_switch 2.115

# on: second inverter to the NCAS switch
rect m1 [expr {$inv2 - 0.335}] 0.925 [expr {$inv2 - 0.105}] 1.39
rect m1 [expr {$inv2 - 0.425}] 0.925 [expr {$inv2 - 0.105}] 1.245
via1 [expr {$inv2 - 0.265}] 1.085
rect m2 [expr {$inv2 - 0.425}] 0.925 [expr {$on_switch + 0.2}] 1.245
rect m1 [expr {$on_switch - 0.2}] 0.925 [expr {$on_switch + 0.2}] 1.245
via1 $on_switch 1.085

# switch pair: VSS on the west, the cascode gate between them, NCAS on the east
rect m1 [expr {$off_switch - 1.01}] 0.41 [expr {$off_switch - 0.78}] 1.81
rect m1 [expr {$off_switch + 0.78}] 1.39 [expr {$on_switch - 0.78}] 1.81
stack [expr {($off_switch + $on_switch) / 2.0}] 1.6 0.44
rect m1 [expr {$on_switch + 0.78}] 1.44 [expr {$on_switch + 1.1}] 1.76
stack [expr {$on_switch + 0.94}] 1.6 0.44
flush_vias

# array of 17 x 13 places inside a ring of dummies, top row first: F fixed units,
# 0 to 5 the trim groups, d dummies. Each group is symmetric about the centre.
set plan {
    {d d d d d d d d d d d d d d d d d}
    {d F F 4 F F 3 5 F F 4 5 F 5 F d d}
    {d F F 5 F F F F 2 3 5 F F F F 5 d}
    {d 5 5 4 F F 5 4 F F F F 4 F F F d}
    {d F F 5 F F F F F F F F 5 4 F F d}
    {d F F 5 5 F 5 F F F F F 3 F F 4 d}
    {d 3 2 F 1 5 4 5 0 5 4 5 1 F 2 3 d}
    {d 4 F F 3 F F F F F 5 F 5 5 F F d}
    {d F F 4 5 F F F F F F F F 5 F F d}
    {d F F F 4 F F F F 4 5 F F 4 5 5 d}
    {d 5 F F F F 5 3 2 F F F F 5 F F d}
    {d d F 5 F 5 4 F F 5 3 F F 4 F F d}
    {d d d d d d d d d d d d d d d d d}
}

begin matramp_sink
set pitch_x 5.0
set pitch_y 6.4
set array_x 11.0
set array_y 12.94
set columns 17
set rows 13
set west [expr {$array_x - 2.29}]
set east [expr {$array_x + ($columns - 1) * $pitch_x + 2.29}]

# lanes of metal 2 over each row, as offsets from the lower device
set lane [dict create NBIAS -1.275 VSS -0.775 gate0 -0.275 gate1 0.225 gate2 0.725 \
              gate3 1.225 gate4 1.725 gate5 2.225 NCAS 2.725 OUT 3.225]

# vertical metal 3 on the west, between the switches and the array
set trunk [dict create VSS 1.0 NBIAS 1.8 NCAS 2.6 gate5 3.4 gate4 4.2 gate3 5.0 \
               gate2 5.8 gate1 6.6 gate0 7.4]
set out_trunk [expr {$east + 0.8}]

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_y + $row * $pitch_y}]
    set line [lindex $plan [expr {$rows - 1 - $row}]]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$array_x + $column * $pitch_x}]
        set group [lindex $line $column]
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        if {$group eq "d"} {
            getcell matramp_sink_dummy child 0 0
            continue
        }
        getcell matramp_sink_unit child 0 0
        set net [expr {$group eq "F" ? "NCAS" : "gate$group"}]
        set gate [expr {$y + [dict get $lane $net]}]
        rect m1 [expr {$x - 0.16}] [expr {$gate - 0.165}] [expr {$x + 0.16}] [expr {$y + $cascode_y + 1.16}]
        via1 $x $gate
    }

    # VSS lane on every row, the rest on active rows only
    set nets [expr {$row == 0 || $row == $rows - 1 ? {VSS} : [dict keys $lane]}]
    foreach net $nets {
        set ly [expr {$y + [dict get $lane $net]}]
        if {$net eq "OUT"} {
            rect m2 $west [expr {$ly - 0.165}] [expr {$out_trunk + 0.2}] [expr {$ly + 0.165}]
            via2 $out_trunk $ly
        } else {
            set tx [dict get $trunk $net]
            rect m2 [expr {$tx - 0.2}] [expr {$ly - 0.165}] $east [expr {$ly + 0.165}]
            via2 $tx $ly
        }
    }
}

# substrate ties between rows, joined on the west to the VSS trunk
set vss_x [dict get $trunk VSS]
for {set row -1} {$row < $rows} {incr row} {
    set y [expr {$array_y + $row * $pitch_y + 4.25}]
    tap p [expr {$west - 0.3}] [expr {$east + 0.3}] $y
    rect m1 [expr {$vss_x - 0.16}] $y [expr {$west - 0.3}] [expr {$y + 0.41}]
    stack $vss_x [expr {$y + 0.205}]
}
set top [expr {$array_y + ($rows - 1) * $pitch_y + 4.66}]

# switches in a row below the array, trim 5 on the west
set switch_x 10.0
set switch_y 5.5
for {set slice 0} {$slice < 6} {incr slice} {
    box [format %.3fum [expr {$switch_x + $slice * $width}]] [format %.3fum $switch_y] \
        [format %.3fum [expr {$switch_x + $slice * $width}]] [format %.3fum $switch_y]
    getcell matramp_sink_switch child 0 0
}
set switch_end [expr {$switch_x + 6 * $width}]
rect m1 $vss_x $switch_y $switch_x [expr {$switch_y + 0.41}]
stack $vss_x [expr {$switch_y + 0.205}]
rect m1 0.2 [expr {$switch_y + $rail}] $switch_x [expr {$switch_y + $rail + 0.41}]

# bus of cascode gates and NCAS under the switches
set bus [dict create NCAS 0 gate5 1 gate4 2 gate3 3 gate2 4 gate1 5 gate0 6]
dict for {net index} $bus {
    set by [expr {$switch_y - 0.7 - 0.7 * $index}]
    set tx [dict get $trunk $net]
    rect m2 [expr {$tx - 0.2}] [expr {$by - 0.185}] $switch_end [expr {$by + 0.185}]
    via2 $tx $by
    dict set bus $net $by
}
for {set slice 0} {$slice < 6} {incr slice} {
    set x0 [expr {$switch_x + $slice * $width}]
    set bit [expr {5 - $slice}]
    set gx [expr {$x0 + ($off_switch + $on_switch) / 2.0}]
    set gy [dict get $bus gate$bit]
    rect m3 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$gx + 0.2}] [expr {$switch_y + 1.4}]
    via2 $gx $gy
    set nx [expr {$x0 + $on_switch + 0.94}]
    set ny [dict get $bus NCAS]
    rect m3 [expr {$nx - 0.2}] [expr {$ny - 0.2}] [expr {$nx + 0.2}] [expr {$switch_y + 1.4}]
    via2 $nx $ny
    set tx [expr {$x0 + 0.35}]
    rect m3 [expr {$tx - 0.2}] 0 [expr {$tx + 0.2}] [expr {$switch_y + 0.9}]
    box [format %.3fum [expr {$tx - 0.2}]] 0 [format %.3fum [expr {$tx + 0.2}]] 0.4um
    label TRIM$bit c metal3
}

# trunks
set last [expr {$array_y + ($rows - 2) * $pitch_y}]
dict for {net tx} $trunk {
    set upper [expr {$last + [dict get $lane $net] + 0.2}]
    if {$net eq "VSS"} {
        set lower $switch_y
        set upper $top
    } elseif {[dict exists $bus $net] && $net ne "NCAS"} {
        set lower [expr {[dict get $bus $net] - 0.2}]
    } else {
        set lower 0
    }
    rect m3 [expr {$tx - 0.2}] $lower [expr {$tx + 0.2}] $upper
}
set first [expr {$array_y + $pitch_y + [dict get $lane OUT]}]
rect m3 [expr {$out_trunk - 0.2}] [expr {$first - 0.2}] [expr {$out_trunk + 0.2}] $top
flush_vias

# the middle node of one fixed unit keeps its schematic name for probing
set probe_x [expr {$array_x + 3 * $pitch_x - 2.145}]
set probe_y [expr {$array_y + 6 * $pitch_y + 1.25}]
rect m1 [expr {$probe_x - 0.115}] [expr {$probe_y - 0.2}] [expr {$probe_x + 0.115}] [expr {$probe_y + 0.2}]
box [format %.3fum $probe_x] [format %.3fum $probe_y] [format %.3fum $probe_x] [format %.3fum $probe_y]
label tailf c metal1

# ports
proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}
port_label NBIAS metal3 1.6 0 2.0 0.4
port_label NCAS metal3 2.4 0 2.8 0.4
port_label VSS metal3 0.8 [expr {$top - 0.4}] 1.2 $top
port_label VDD metal1 0.2 [expr {$switch_y + $rail}] 0.6 [expr {$switch_y + $rail + 0.41}]
port_label OUT metal3 [expr {$out_trunk - 0.2}] [expr {$top - 0.4}] [expr {$out_trunk + 0.2}] $top

select top cell
gds write matramp_sink.gds
quit -noprompt
