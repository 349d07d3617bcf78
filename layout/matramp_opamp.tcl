drc off
load matramp_opamp

# compensation: MIM sides and nulling resistor lengths, in
# um; a CCP side of 0 leaves CCP and RZP out
set cc_side 26
set ccp_side 0
set rz_length 20
set rzp_length 0

# RKB as equal segments in series
set rkb_segments 5
set rkb_length 27.4

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}

# vias are painted last, so that no wire drawn later covers one
set vias {}
proc queue {layer x y half} {
    lappend ::vias [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    queue via1 $x $y 0.13
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    queue via2 $x $y 0.14
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    queue via3 $x $y 0.16
}
proc stack {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
    via2 $x $y
}
proc flush_vias {} {
    foreach via $::vias {rect {*}$via}
    set ::vias {}
}

# horizontal wires on metal 2, vertical ones on metal 3
proc track {y args} {
    rect m2 [expr {[tcl::mathfunc::min {*}$args] - 0.2}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$args] + 0.2}] [expr {$y + 0.16}]
}
proc trunk {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# substrate and well ties
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {set diff psd; set contact psc} else {set diff nsd; set contact nsc}
    rect $diff $x1 $y $x2 [expr {$y + 0.41}]
    rect li [expr {$x1 + 0.12}] [expr {$y + 0.04}] [expr {$x2 - 0.12}] [expr {$y + 0.37}]
    rect m1 $x1 $y $x2 [expr {$y + 0.41}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
}
proc column_tap {kind x y1 y2} {
    if {$kind eq "p"} {set diff psd; set contact psc} else {set diff nsd; set contact nsc}
    rect $diff $x $y1 [expr {$x + 0.41}] $y2
    rect li [expr {$x + 0.04}] [expr {$y1 + 0.12}] [expr {$x + 0.37}] [expr {$y2 - 0.12}]
    rect m1 $x $y1 [expr {$x + 0.41}] $y2
    rect $contact [expr {$x + 0.12}] [expr {$y1 + 0.12}] [expr {$x + 0.29}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x + 0.12}] [expr {$y1 + 0.12}] [expr {$x + 0.29}] [expr {$y2 - 0.12}]
}

# kit devices, generated once for each size
set generated [dict create]
proc generated {model params} {
    set key [list $model $params]
    if {![dict exists $::generated $key]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model probe {*}$params
        select cell probe
        dict set ::generated $key [instance list celldef]
        delete
    }
    return [dict get $::generated $key]
}
proc put {def x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $def child 0 0
}

# transistor with its channel centred at x y and its gate contacts on side
# top or bottom; the generated cell is centred on its bounding box, which the
# one-sided contact moves off the channel
set devices [dict create]
proc mos {name model x y w l {nf 1} {side top}} {
    set top [expr {$side eq "top"}]
    set def [generated $model [list w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}]]]
    set p [string match pfet* $model]
    set shift [expr {($p ? 0.18 : 0.155) * ($top ? 1 : -1)}]
    put $def $x [expr {$y + $shift}]
    dict set ::devices $name [dict create x $x y $y w $w l $l nf $nf top $top p $p]
}
proc attr {name key} {
    return [dict get $::devices $name $key]
}

# stripes and fingers, counted from the west
proc stripe {name k} {
    expr {[attr $name x] + ($k - [attr $name nf] / 2.0) * ([attr $name l] + 0.29)}
}
proc finger {name j} {
    expr {[attr $name x] + ($j - ([attr $name nf] - 1) / 2.0) * ([attr $name l] + 0.29)}
}
proc free_end {name} {
    expr {[attr $name y] + ([attr $name top] ? -0.5 : 0.5) * [attr $name w]}
}
proc gate_end {name} {
    expr {[attr $name y] + ([attr $name top] ? 0.5 : -0.5) * [attr $name w]}
}
proc pad {name} {
    set offset [expr {0.5 * [attr $name w] + ([attr $name p] ? 0.32 : 0.275)}]
    expr {[attr $name y] + ([attr $name top] ? $offset : -$offset)}
}
proc pad_half {name} {
    expr {[attr $name l] / 2.0 - 0.02}
}

# stripe to a track, or to a tap without a via
proc drop {name k y {via 1}} {
    set x [stripe $name $k]
    set end [free_end $name]
    set reach [expr {$y < $end ? $y - 0.16 : $y + 0.16}]
    rect m1 [expr {$x - 0.13}] $reach [expr {$x + 0.13}] $end
    if {$via} {via1 $x $y}
}
proc rail {name k y} {
    drop $name $k $y 0
}

# gate bar over a run of devices
proc bar {first {last ""}} {
    if {$last eq ""} {set last $first}
    set y [pad $first]
    set x1 [expr {[finger $first 0] - [pad_half $first]}]
    set x2 [expr {[finger $last [expr {[attr $last nf] - 1}]] + [pad_half $last]}]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# stripe tied to its own gate
proc diode {name k} {
    set x [stripe $name $k]
    set y [pad $name]
    set j [expr {$k == 0 ? 0 : $k - 1}]
    set xg [finger $name $j]
    rect m1 [expr {$x - 0.115}] [gate_end $name] [expr {$x + 0.115}] [expr {$y + ([attr $name top] ? 0.115 : -0.115)}]
    rect m1 [expr {min($x, $xg) - 0.115}] [expr {$y - 0.115}] [expr {max($x, $xg) + 0.115}] [expr {$y + 0.115}]
}

# gate bar to a track beyond it
proc riser {name x y} {
    set from [pad $name]
    set reach [expr {$y > $from ? $y + 0.16 : $y - 0.16}]
    rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $reach
    via1 $x $y
}

# dummy, every terminal on one net
proc dummy {name y {via 0}} {
    for {set k 0} {$k <= [attr $name nf]} {incr k} {
        drop $name $k $y $via
    }
    diode $name 0
}

# poly resistor and its heads
proc resistor {x y l} {
    put [generated res_high_po_0p35 [list l $l guard 0]] $x $y
}
proc head {y l side} {
    expr {$y + $side * ($l / 2.0 - 0.08 + 1.08)}
}

# first stage

# folding sinks: MS1 and MS2 interleaved in two rows of W 4 L 4 units, each
# row MS2 MS1 MS2 MS1 MS2 MS1 MS2 between bias units
set sink_x 10.0
set sink_pitch 5.0
set sink_row_a 4.6
set sink_row_b 12.1
set pattern {MS2 MS1 MS2 MS1 MS2 MS1 MS2}
set row_a [concat MNB1 $pattern MBA]
set row_b [concat DS $pattern MSBP]
set count [dict create MS1 0 MS2 0]
foreach row [list $row_a $row_b] y [list $sink_row_a $sink_row_b] suffix {a b} {
    set units {}
    for {set i 0} {$i < 9} {incr i} {
        set kind [lindex $row $i]
        if {[dict exists $count $kind]} {
            set name ${kind}_[dict get $count $kind]
            dict incr count $kind
        } else {
            set name $kind
        }
        mos $name nfet_01v8 [expr {$sink_x + $i * $sink_pitch}] $y 4 4
        lappend units $name
    }
    set sink_units_$suffix $units
}

# row a: tap, then f2 pa f1; row b: tap, then f2 vbp f1. pa and vbp leave at
# the east end, so that f1 and f2 are a track apart under the units.
set sink_tap_a 0.0
set sink_tap_b 7.5
set tracks_a [dict create f2 0.9 pa 1.5 f1 2.1]
set tracks_b [dict create f2 8.4 vbp 9.0 f1 9.6]
foreach units [list $sink_units_a $sink_units_b] tap [list $sink_tap_a $sink_tap_b] tracks [list $tracks_a $tracks_b] {
    set rail_y [expr {$tap + 0.205}]
    foreach name $units {
        rail $name 0 $rail_y
        switch -glob $name {
            MS1_* {drop $name 1 [dict get $tracks f1]}
            MS2_* {drop $name 1 [dict get $tracks f2]}
            MBA {drop $name 1 [dict get $tracks pa]}
            MSBP {drop $name 1 [dict get $tracks vbp]}
            MNB1 {diode $name 1}
            DS {rail $name 1 $rail_y; diode $name 1}
        }
    }
}
bar MNB1 MBA
bar MS2_4 MSBP

# cascodes MK1 and MK2 with the replica MKR, W 8 L 1, dummies at the ends
set cascode_y 23.4
set cascode_names {DK0 MKR MK2_0 MK1 MK2_1 MK2_2 DK1}
for {set i 0} {$i < 7} {incr i} {
    mos [lindex $cascode_names $i] nfet_01v8_lvt [expr {22.8 + $i * 2.4}] $cascode_y 8 1
}
set cascode_tap 15.0
set cascode_tracks [dict create f2 15.9 kr 16.5 f1 17.1 x1 17.7 o1 18.9]
set rail_y [expr {$cascode_tap + 0.205}]
dummy DK0 $rail_y
dummy DK1 $rail_y
drop MKR 0 [dict get $cascode_tracks kr]
diode MKR 1
drop MK1 0 [dict get $cascode_tracks f1]
drop MK1 1 [dict get $cascode_tracks x1]
foreach name {MK2_0 MK2_1 MK2_2} {
    drop $name 0 [dict get $cascode_tracks f2]
    drop $name 1 [dict get $cascode_tracks o1]
}
bar MKR MK2_2

# input pair: a common-centroid quad of three-finger halves, A for M1 on INN
# and B for M2 on INP, with a dummy finger at each end of a row. The lower row
# has its gates at the bottom, so that both rows meet in the channel between.
set quad_x 9.0
set quad_low 23.72
set quad_high 37.7
set half 2.6
set end [expr {$half + 2.08 + 0.6 + 0.79}]
foreach y [list $quad_high $quad_low] side {top bottom} row {1 2} {
    mos DQ${row}l pfet_01v8_lvt [expr {$quad_x - $end}] $y 10 1 1 $side
    mos DQ${row}r pfet_01v8_lvt [expr {$quad_x + $end}] $y 10 1 1 $side
}
mos A1 pfet_01v8_lvt [expr {$quad_x - $half}] $quad_high 10 1 3 top
mos B1 pfet_01v8_lvt [expr {$quad_x + $half}] $quad_high 10 1 3 top
mos B2 pfet_01v8_lvt [expr {$quad_x - $half}] $quad_low 10 1 3 bottom
mos A2 pfet_01v8_lvt [expr {$quad_x + $half}] $quad_low 10 1 3 bottom

# channel between the rows: f1 tail f2 for the lower, f2 tail f1 above
# them for the upper
set pair_low [dict create f1 29.2 tail 29.8 f2 30.4]
set pair_high [dict create f2 31.0 tail 31.6 f1 32.2]
set stripes [dict create A1 {tail f1 tail f1} B1 {f2 tail f2 tail} \
                 B2 {tail f2 tail f2} A2 {f1 tail f1 tail}]
dict for {name nets} $stripes {
    set tracks [expr {[attr $name top] ? $pair_high : $pair_low}]
    for {set k 0} {$k < 4} {incr k} {
        drop $name $k [dict get $tracks [lindex $nets $k]]
    }
}
foreach name {DQ1l DQ1r} {dummy $name [dict get $pair_high tail] 1}
foreach name {DQ2l DQ2r} {dummy $name [dict get $pair_low tail] 1}
foreach name {A1 B1 B2 A2} {bar $name}

# INN and INP, below and above the quad
set inn_low 17.6
set inp_low 17.0
set inn_high 43.8
set inp_high 44.4
riser A1 [attr A1 x] $inn_high
riser B1 [attr B1 x] $inp_high
riser B2 [attr B2 x] $inp_low
riser A2 [attr A2 x] $inn_low
set inn_x [expr {$quad_x - 5.0}]
set inp_x [expr {$quad_x + 5.0}]
track $inn_high $inn_x [attr A1 x]
track $inp_high [attr B1 x] $inp_x
track $inp_low [attr B2 x] $inp_x
track $inn_low $inn_x [attr A2 x]
trunk $inn_x $inn_low $inn_high
trunk $inp_x $inp_low $inp_high
foreach y [list $inn_low $inn_high] {via2 $inn_x $y}
foreach y [list $inp_low $inp_high] {via2 $inp_x $y}

# well on tail, tied on both sides
set well_left 0.6
set well_right 17.0
set tie_left 0.9
set tie_right 16.3
set tie_low [expr {$quad_low - 5.0}]
set tie_high [expr {$quad_high + 5.0}]
column_tap n $tie_left $tie_low $tie_high
column_tap n $tie_right $tie_low $tie_high
rect nwell $well_left 17.9 $well_right 43.3
foreach y [list [dict get $pair_low tail] [dict get $pair_high tail]] {
    via1 [expr {$tie_left + 0.205}] $y
    via1 [expr {$tie_right + 0.205}] $y
}

# mirror MPL1 (A) and MPL2 (B) as two fingers each, A B B A between dummies
set mirror_y 33.2
set mirror_names {DM0 MPL1_0 MPL2_0 MPL2_1 MPL1_1 DM1}
for {set i 0} {$i < 6} {incr i} {
    mos [lindex $mirror_names $i] pfet_01v8_lvt [expr {22.0 + $i * 5.0}] $mirror_y 2 4
}
set mirror_tap 29.6
set mirror_tracks [dict create x1 30.5 o1 31.7]
set rail_y [expr {$mirror_tap + 0.205}]
dummy DM0 $rail_y
dummy DM1 $rail_y
rail MPL1_0 0 $rail_y
drop MPL1_0 1 [dict get $mirror_tracks x1]
diode MPL1_0 1
rail MPL2_0 0 $rail_y
drop MPL2_0 1 [dict get $mirror_tracks o1]
drop MPL2_1 0 [dict get $mirror_tracks o1]
rail MPL2_1 1 $rail_y
drop MPL1_1 0 [dict get $mirror_tracks x1]
diode MPL1_1 0
rail MPL1_1 1 $rail_y
bar MPL1_0 MPL1_1
tap n 19.6 49.4 $mirror_tap
rect nwell 19.4 29.3 49.7 35.3

# tail and bias pfets on PBIAS, W 4 L 2, gates at the bottom
set tail_y 47.6
set tail_names {MNB0 MKB MT0 MT1 MT2 MT3 MT4 MT5 MT6 MT7 MT8 MT9 MKNB MNS0}
set tail_drains {nb vcn tail tail tail tail tail tail tail tail tail tail vk vbn}
set tail_tracks [dict create tail 50.1 nb 50.7 vcn 51.3 vk 51.9 vbn 52.5]
set tail_tap 53.0
for {set i 0} {$i < 14} {incr i} {
    set name [lindex $tail_names $i]
    mos $name pfet_01v8 [expr {30.0 + ($i - 6.5) * 3.2}] $tail_y 4 2 1 bottom
    rail $name 0 [expr {$tail_tap + 0.205}]
    drop $name 1 [dict get $tail_tracks [lindex $tail_drains $i]]
}
bar MNB0 MNS0
tap n 7.2 52.5 $tail_tap
rect nwell 6.9 45.0 52.8 53.7

# substrate ties, joined on the west
tap p 6.9 95.0 $sink_tap_a
tap p 6.9 52.6 $sink_tap_b
tap p 6.9 38.5 $cascode_tap
rect m1 6.95 0 7.25 [expr {$cascode_tap + 0.41}]

# bias resistor: an odd number of segments in series, from kr at the top of
# the first to VSS at the bottom of the last
set rkb_x 57.0
set rkb_pitch 1.5
set rkb_y 17.2
for {set j 0} {$j < $rkb_segments} {incr j} {
    resistor [expr {$rkb_x + $j * $rkb_pitch}] $rkb_y $rkb_length
}
set rkb_top [head $rkb_y $rkb_length 1]
set rkb_bottom [head $rkb_y $rkb_length -1]
for {set j 0} {$j < $rkb_segments - 1} {incr j} {
    set y [expr {$j % 2 ? $rkb_top : $rkb_bottom}]
    set xa [expr {$rkb_x + $j * $rkb_pitch}]
    rect m1 [expr {$xa - 0.125}] [expr {$y - 0.15}] [expr {$xa + $rkb_pitch + 0.125}] [expr {$y + 0.15}]
}
set rkb_last [expr {$rkb_x + ($rkb_segments - 1) * $rkb_pitch}]
rect m1 [expr {$rkb_last - 0.125}] 0 [expr {$rkb_last + 0.125}] $rkb_bottom

# output stage

# MN and its replica MNR, W 3 L 0.5, the replica in the middle
set out_x 66.0
set unit_pitch 1.6
set low_y 4.7
set low_names {DN0 MN0 MN1 MN2 MN3 MN4 MN5 MNR MN6 MN7 MN8 MN9 MN10 MN11 DN1}
for {set i 0} {$i < 15} {incr i} {
    mos [lindex $low_names $i] nfet_01v8_lvt [expr {$out_x + $i * $unit_pitch}] $low_y 3 0.5
}
set low_tap $sink_tap_a
set mn_tracks [dict create dn 0.9 nr 1.5]
set rail_y [expr {$low_tap + 0.205}]
dummy DN0 $rail_y
dummy DN1 $rail_y
foreach name [lrange $low_names 1 end-1] {
    rail $name 0 $rail_y
    if {$name eq "MNR"} {
        drop $name 1 [dict get $mn_tracks nr]
        diode $name 1
    } else {
        drop $name 1 [dict get $mn_tracks dn]
    }
}
bar MN0 MN5
bar MN6 MN11

# MN gates: o1 above the row
set o1_low 7.3
riser MN0 [expr {([attr MN2 x] + [attr MN3 x]) / 2}] $o1_low
riser MN6 [expr {([attr MN8 x] + [attr MN9 x]) / 2}] $o1_low

# output cascodes MKN, vk diode, floating nfet MFN and its replica
set cascode_base 10.7
set kn_names {DK2 MKN0 MKN1 MKN2 MKN3 DK3}
for {set i 0} {$i < 6} {incr i} {
    mos [lindex $kn_names $i] nfet_01v8_lvt [expr {68.0 + $i * $unit_pitch}] [expr {$cascode_base + 5}] 10 0.5
}
mos MKND nfet_01v8_lvt 81.0 [expr {$cascode_base + 0.5}] 1 4
mos MFNR nfet_01v8_lvt 87.0 [expr {$cascode_base + 2}] 4 4
mos MFN nfet_01v8_lvt 92.0 [expr {$cascode_base + 2}] 4 4
set kn_tap 8.1
set kn_tracks [dict create dn 9.0 OUT 9.6 vk 10.2 nr 9.0 o1 9.6 pg 10.2]
set rail_y [expr {$kn_tap + 0.205}]
dummy DK2 $rail_y
dummy DK3 $rail_y
foreach name {MKN0 MKN1 MKN2 MKN3} {
    drop $name 0 [dict get $kn_tracks dn]
    drop $name 1 [dict get $kn_tracks OUT]
}
bar MKN0 MKN3
rail MKND 0 $rail_y
drop MKND 1 [dict get $kn_tracks vk]
diode MKND 1
drop MFNR 0 [dict get $kn_tracks nr]
diode MFNR 1
drop MFN 0 [dict get $kn_tracks o1]
drop MFN 1 [dict get $kn_tracks pg]
bar MFNR MFN
tap p 63.9 94.5 $kn_tap
rect m1 63.9 0 64.2 [expr {$kn_tap + 0.41}]

# MP and its replica MPR, W 10 L 0.5, the replica in the middle
set high_y 29.3
set high_names {DP0 MP0 MP1 MP2 MP3 MP4 MP5 MPR MP6 MP7 MP8 MP9 MP10 MP11 DP1}
for {set i 0} {$i < 15} {incr i} {
    mos [lindex $high_names $i] pfet_01v8_lvt [expr {$out_x + $i * $unit_pitch}] $high_y 10 0.5
}
set high_tap 22.3
set mp_tracks [dict create OUT 23.2 pr 23.8]
set rail_y [expr {$high_tap + 0.205}]
dummy DP0 $rail_y
dummy DP1 $rail_y
foreach name [lrange $high_names 1 end-1] {
    rail $name 0 $rail_y
    if {$name eq "MPR"} {
        drop $name 1 [dict get $mp_tracks pr]
        diode $name 1
    } else {
        drop $name 1 [dict get $mp_tracks OUT]
    }
}
bar MP0 MP5
bar MP6 MP11
tap n 65.0 89.2 $high_tap

# MP gates: pg above the row
set pg_high 35.4
riser MP0 [expr {([attr MP2 x] + [attr MP3 x]) / 2}] $pg_high
riser MP6 [expr {([attr MP8 x] + [attr MP9 x]) / 2}] $pg_high

# class-AB bias mirror MA and MAD, W 16 L 2
set a_base 38.0
mos MA0 pfet_01v8 68.0 [expr {$a_base + 8}] 16 2
mos MAD pfet_01v8 71.2 [expr {$a_base + 8}] 16 2
mos MA1 pfet_01v8 74.4 [expr {$a_base + 8}] 16 2
set a_tap 36.0
set a_tracks [dict create pg 36.9 pa 37.5]
set rail_y [expr {$a_tap + 0.205}]
foreach name {MA0 MAD MA1} {rail $name 0 $rail_y}
drop MA0 1 [dict get $a_tracks pg]
drop MA1 1 [dict get $a_tracks pg]
drop MAD 1 [dict get $a_tracks pa]
diode MAD 1
bar MA0 MA1
set a_top_tap 55.0
tap n 65.0 75.8 $a_tap
tap n 65.0 75.8 $a_top_tap
rect nwell 64.8 22.0 89.6 35.0
rect nwell 64.8 35.0 76.1 55.7

# floating pfet MFP in a well on pg, its replica MFPR in a well on pr
set float_base 38.3
mos MFPR pfet_01v8_lvt 82.0 [expr {$float_base + 5}] 10 4
mos MFP pfet_01v8_lvt 90.0 [expr {$float_base + 5}] 10 4
set float_tap 36.7
set float_track 37.7
set rail_y [expr {$float_tap + 0.205}]
rail MFPR 0 $rail_y
diode MFPR 1
rail MFP 0 $rail_y
drop MFP 1 $float_track
bar MFPR MFP
tap n 79.6 84.4 $float_tap
tap n 87.6 92.4 $float_tap
rect nwell 79.3 36.4 84.7 49.3
rect nwell 87.3 36.4 92.7 49.3

# wiring of the first stage

# trunks between the quad and the cascodes
set tail_x 17.7
set f1_x 18.5
set nb_x 19.3
set f2_x 20.1
set x1_x 21.0
set o1_x 22.6
set vcn_x [attr MKR x]
set vdd_x 47.0

# f1 and f2: sinks, cascodes, both rows of the quad
foreach net {f1 f2} {
    set x [set ${net}_x]
    set ys [list [dict get $tracks_a $net] [dict get $tracks_b $net] [dict get $cascode_tracks $net] \
                [dict get $pair_low $net] [dict get $pair_high $net]]
    trunk $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys {via2 $x $y}
}
track [dict get $tracks_a f1] $f1_x [stripe MS1_2 1]
track [dict get $tracks_a f2] [stripe MS2_0 1] [stripe MS2_3 1]
track [dict get $tracks_b f1] $f1_x [stripe MS1_5 1]
track [dict get $tracks_b f2] [stripe MS2_4 1] [stripe MS2_7 1]
track [dict get $cascode_tracks f1] $f1_x [stripe MK1 0]
track [dict get $cascode_tracks f2] $f2_x [stripe MK2_2 0]
track [dict get $pair_low f1] [stripe A2 0] $f1_x
track [dict get $pair_low f2] [stripe B2 1] $f2_x
track [dict get $pair_high f1] [stripe A1 1] $f1_x
track [dict get $pair_high f2] [stripe B1 0] $f2_x

# tail: the tail devices down to the quad and its ties
track [dict get $pair_low tail] [expr {$tie_left + 0.205}] $tail_x
track [dict get $pair_high tail] [expr {$tie_left + 0.205}] $tail_x
track [dict get $tail_tracks tail] [stripe MT0 1] $tail_x [stripe MT9 1]
trunk $tail_x [dict get $pair_low tail] [dict get $tail_tracks tail]
foreach y [list [dict get $pair_low tail] [dict get $pair_high tail] [dict get $tail_tracks tail]] {
    via2 $tail_x $y
}

# nb: both sink rows' gates to MNB0
set nb_a [expr {[pad MNB1] + 0.225}]
set nb_b [expr {[pad MS2_4] + 0.225}]
stack $nb_x $nb_a
stack $nb_x $nb_b
trunk $nb_x $nb_a [dict get $tail_tracks nb]
track [dict get $tail_tracks nb] [stripe MNB0 1] $nb_x
via2 $nb_x [dict get $tail_tracks nb]

# vcn: cascode gates to MKB
set vcn_y [expr {[pad MKR] + 0.225}]
stack $vcn_x $vcn_y
trunk $vcn_x $vcn_y [dict get $tail_tracks vcn]
track [dict get $tail_tracks vcn] [stripe MKB 1] $vcn_x
via2 $vcn_x [dict get $tail_tracks vcn]

# x1 and o1: cascode drains to the mirror
foreach net {x1 o1} {
    set x [set ${net}_x]
    trunk $x [dict get $cascode_tracks $net] [dict get $mirror_tracks $net]
    via2 $x [dict get $cascode_tracks $net]
    via2 $x [dict get $mirror_tracks $net]
}
track [dict get $cascode_tracks x1] $x1_x [stripe MK1 1]
track [dict get $mirror_tracks x1] $x1_x [stripe MPL1_1 0]

# VDD: the mirror's tie up to the tail row's
stack $vdd_x [expr {$mirror_tap + 0.205}]
stack $vdd_x [expr {$tail_tap + 0.205}]
trunk $vdd_x [expr {$mirror_tap + 0.205}] [expr {$tail_tap + 0.205}]

# nets between the stages, on trunks over the bias resistor
set bridge_o1 53.0
set bridge_vk 53.8
set bridge_vbn 54.6
set bridge_pa 55.4
set bridge_vbp 56.2
set vbp_lane 21.9
set vbn_lane 15.5
set vdd_lane [expr {$tail_tap + 0.205}]

# o1: first stage to MN, MFN, MFP and RZ
set o1_east 93.5
track [dict get $cascode_tracks o1] $o1_x $bridge_o1
track [dict get $mirror_tracks o1] $o1_x [stripe MPL2_1 0]
trunk $bridge_o1 $o1_low [dict get $cascode_tracks o1]
via2 $bridge_o1 [dict get $cascode_tracks o1]
via2 $bridge_o1 $o1_low
track $o1_low $bridge_o1 $o1_east
track [dict get $kn_tracks o1] [stripe MFN 0] $o1_east
track $float_track [stripe MFP 1] $o1_east
trunk $o1_east $o1_low $float_track
foreach y [list $o1_low [dict get $kn_tracks o1] $float_track] {via2 $o1_east $y}

# vk: MKNB to the MKN gates and MKND
set vk_x 72.0
set vk_y [expr {[pad MKN0] + 0.225}]
track [dict get $tail_tracks vk] [stripe MKNB 1] $bridge_vk
trunk $bridge_vk [dict get $kn_tracks vk] [dict get $tail_tracks vk]
via2 $bridge_vk [dict get $tail_tracks vk]
via2 $bridge_vk [dict get $kn_tracks vk]
track [dict get $kn_tracks vk] $bridge_vk [stripe MKND 1]
stack $vk_x $vk_y
trunk $vk_x [dict get $kn_tracks vk] $vk_y
via2 $vk_x [dict get $kn_tracks vk]

# vbn: MNS0 to the MFNR and MFN gates
track [dict get $tail_tracks vbn] [stripe MNS0 1] $bridge_vbn
trunk $bridge_vbn $vbn_lane [dict get $tail_tracks vbn]
via2 $bridge_vbn [dict get $tail_tracks vbn]
via2 $bridge_vbn $vbn_lane
set vbn_x 86.0
track $vbn_lane $bridge_vbn $vbn_x
riser MFNR $vbn_x $vbn_lane

# pa: MBA to MAD and the MA gates
track [dict get $tracks_a pa] [stripe MBA 1] $bridge_pa
trunk $bridge_pa [dict get $tracks_a pa] [dict get $a_tracks pa]
via2 $bridge_pa [dict get $tracks_a pa]
via2 $bridge_pa [dict get $a_tracks pa]
track [dict get $a_tracks pa] $bridge_pa [stripe MAD 1]

# vbp: MSBP to the MFPR and MFP gates
set vbp_x 85.5
set vbp_y [expr {[pad MFPR] + 0.225}]
track [dict get $tracks_b vbp] [stripe MSBP 1] $bridge_vbp
trunk $bridge_vbp [dict get $tracks_b vbp] $vbp_lane
via2 $bridge_vbp [dict get $tracks_b vbp]
via2 $bridge_vbp $vbp_lane
track $vbp_lane $bridge_vbp $vbp_x
trunk $vbp_x $vbp_lane $vbp_y
via2 $vbp_x $vbp_lane
stack $vbp_x $vbp_y

# kr: MKR to the top of the first resistor segment
track [dict get $cascode_tracks kr] [stripe MKR 0] $rkb_x
trunk $rkb_x [dict get $cascode_tracks kr] $rkb_top
via2 $rkb_x [dict get $cascode_tracks kr]
stack $rkb_x $rkb_top

# VDD: the first stage to the output stage
set vdd_east 65.5
track $vdd_lane $vdd_x $vdd_east
via2 $vdd_x $vdd_lane
trunk $vdd_east [expr {$high_tap + 0.205}] [expr {$a_top_tap + 0.205}]
via2 $vdd_east $vdd_lane
stack $vdd_east [expr {$high_tap + 0.205}]
stack $vdd_east [expr {$a_tap + 0.205}]
stack $vdd_east [expr {$a_top_tap + 0.205}]

# wiring of the output stage

# dn: MN drains to the MKN sources
set dn_x 64.6
track [dict get $mn_tracks dn] $dn_x [stripe MN11 1]
track [dict get $kn_tracks dn] $dn_x [stripe MKN3 0]
trunk $dn_x [dict get $mn_tracks dn] [dict get $kn_tracks dn]
via2 $dn_x [dict get $mn_tracks dn]
via2 $dn_x [dict get $kn_tracks dn]

# nr: MNR to MFNR
set nr_x 84.0
track [dict get $mn_tracks nr] [stripe MNR 1] $nr_x
track [dict get $kn_tracks nr] $nr_x [stripe MFNR 0]
trunk $nr_x [dict get $mn_tracks nr] [dict get $kn_tracks nr]
via2 $nr_x [dict get $mn_tracks nr]
via2 $nr_x [dict get $kn_tracks nr]

# OUT: MKN drains up to the MP drains, and on to the capacitors
set out_trunk 77.0
set out_cap 99.0
track [dict get $kn_tracks OUT] [stripe MKN0 1] $out_trunk
track [dict get $mp_tracks OUT] [stripe MP0 1] $out_cap
trunk $out_trunk [dict get $kn_tracks OUT] [dict get $mp_tracks OUT]
via2 $out_trunk [dict get $kn_tracks OUT]
via2 $out_trunk [dict get $mp_tracks OUT]

# pg: MFN, the MP gates, MA drains, the well of MFP and RZP
set pg_x 95.0
set pg_jog 76.5
track [dict get $kn_tracks pg] [stripe MFN 1] $pg_x
track $pg_high [expr {([attr MP2 x] + [attr MP3 x]) / 2}] $pg_x
track [dict get $a_tracks pg] [stripe MA0 1] $pg_jog
trunk $pg_jog $pg_high [dict get $a_tracks pg]
via2 $pg_jog $pg_high
via2 $pg_jog [dict get $a_tracks pg]
set pg_tie [expr {$float_tap + 0.205}]
via1 91.0 $pg_tie
track $pg_tie 91.0 $pg_x
trunk $pg_x [dict get $kn_tracks pg] $pg_tie
foreach y [list [dict get $kn_tracks pg] $pg_high $pg_tie] {via2 $pg_x $y}

# pr: MPR to the well of MFPR
set pr_x 80.0
track [dict get $mp_tracks pr] [stripe MPR 1] $pr_x
trunk $pr_x [dict get $mp_tracks pr] $pg_tie
via2 $pr_x [dict get $mp_tracks pr]
stack $pr_x $pg_tie

# vcn decoupled to VSS above the tail row: an lvt nfet of W 8 L 8 in four
# fingers, gates at the bottom
set decouple_y 60.2
set decouple_tap 65.0
mos CVCN nfet_01v8_lvt 30.0 $decouple_y 8 8 4 bottom
for {set k 0} {$k <= 4} {incr k} {
    rail CVCN $k [expr {$decouple_tap + 0.205}]
}
bar CVCN
tap p 2.3 47.3 $decouple_tap
set cvcn_y [expr {[pad CVCN] - 0.225}]
trunk $vcn_x [dict get $tail_tracks vcn] $cvcn_y
stack $vcn_x $cvcn_y

# VSS up the west edge from the first sink row's tie
set vss_west 2.5
tap p 2.3 8.0 $sink_tap_a
trunk $vss_west [expr {$sink_tap_a + 0.205}] [expr {$decouple_tap + 0.205}]
stack $vss_west [expr {$sink_tap_a + 0.205}]
stack $vss_west [expr {$decouple_tap + 0.205}]

# compensation: CC with RZ to o1 and, unless ccp_side is 0, CCP with RZP to
# pg, the capacitors stacked from the lower edge with their bottom plates on OUT
set cap_left 99.57
set cap_y 0.8
set plates [dict create]
foreach {name side} [list CCP $ccp_side CC $cc_side] {
    if {$side == 0} continue
    set y [expr {$cap_y + $side / 2.0 + 0.2}]
    put [generated cap_mim_m3_1 [list w $side l $side]] [expr {$cap_left + $side / 2.0 + 0.93}] $y
    dict set plates $name $y
    set cap_y [expr {$y + $side / 2.0 + 3.3}]
}

# OUT from the MP drains down the west edge of the bottom plates
set out_y [dict get $mp_tracks OUT]
set edge [concat $out_y [dict values $plates]]
via2 $out_cap $out_y
rect m3 [expr {$out_cap - 0.2}] [expr {$out_y - 0.2}] [expr {$cap_left + 0.8}] [expr {$out_y + 0.2}]
rect m3 $cap_left [expr {[tcl::mathfunc::min {*}$edge] - 0.2}] [expr {$cap_left + 0.8}] [expr {[tcl::mathfunc::max {*}$edge] + 0.2}]

# RZ and RZP keep their o1 and pg heads in place and grow away from them, so
# that the compensation can be retuned without moving a wire
proc plate {x y plate_y} {
    global cap_left
    stack $x $y
    via3 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$cap_left + 1.0}] [expr {$y + 0.2}]
    rect m4 [expr {$cap_left + 0.4}] [expr {$y - 0.2}] [expr {$cap_left + 1.0}] $plate_y
}

# RZP between pg and the top plate of CCP
if {$ccp_side != 0} {
    set rzp_x 96.6
    set rzp_pg 15.5
    set rzp_y [expr {2 * $rzp_pg - [head $rzp_pg $rzp_length 1]}]
    resistor $rzp_x $rzp_y $rzp_length
    via1 $rzp_x $rzp_pg
    track $rzp_pg $pg_x $rzp_x
    via2 $pg_x $rzp_pg
    plate $rzp_x [head $rzp_y $rzp_length -1] [dict get $plates CCP]
}

# RZ between o1 and the top plate of CC
set rz_x 97.6
set rz_o1 27.0
set rz_y [expr {2 * $rz_o1 - [head $rz_o1 $rz_length -1]}]
resistor $rz_x $rz_y $rz_length
via1 $rz_x $rz_o1
track $rz_o1 $o1_east $rz_x
via2 $o1_east $rz_o1
plate $rz_x [head $rz_y $rz_length 1] [dict get $plates CC]

flush_vias

# ports
proc pin {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}
pin INN metal3 $inn_x 30.7
pin INP metal3 $inp_x 30.7
pin PBIAS metal1 30.0 [pad MT5]
pin VDD metal1 30.0 [expr {$tail_tap + 0.205}]
pin VSS metal1 30.0 [expr {$sink_tap_a + 0.205}]
pin OUT metal3 [expr {$cap_left + 0.4}] $out_y

select top cell
gds write matramp_opamp.gds
quit -noprompt
