load matramp_stop_switch

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# gencell puts a device's bounding box, not its origin, at the cursor, so the
# device is moved until the middle of that box (its well) is at x y
proc device {type name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name nf 1 {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set dx [format %.3f [expr {$x - ($x0 + $x1) * 0.0025}]]
    set dy [format %.3f [expr {$y - ($y0 + $y1) * 0.0025}]]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um}
    select clear
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc horizontal {layer y x0 x1} {
    rect $layer $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
}

proc vertical {layer x y0 y1} {
    rect $layer [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# source or drain stripe of the device at x: side -1 is the left one
proc contact {x side y} {
    set middle [expr {$x + $side * 0.235}]
    rect metal1 [expr {$middle - 0.13}] [expr {$y - 0.16}] [expr {$middle + 0.13}] [expr {$y + 0.16}]
    via1 $middle $y
}

# the pfets hang from the VDD line and the nfets from the VSS line, with the
# generated guard ring on that side under the line
set vdd_line 2.4
set vss_line 0
set pfet_row [expr {$vdd_line + 0.685}]
set nfet_row [expr {$vss_line - 0.685}]

proc pfet {type name x w l args} {
    global vdd_line
    device $type $name $x [expr {$vdd_line + $w / 2.0 + 0.655}] \
        w $w l $l topc 1 botc 0 viagb 100 {*}$args
}

proc nfet {type name x w l args} {
    global vss_line
    device $type $name $x [expr {$vss_line - $w / 2.0 - 0.63}] \
        w $w l $l topc 0 botc 1 viagt 100 {*}$args
}

# middle of the generated gate contact: above a pfet, below an nfet
proc pfet_gate {w} {
    global vdd_line
    return [expr {$vdd_line + $w + 0.795}]
}

proc nfet_gate {w} {
    global vss_line
    return [expr {$vss_line - $w - 0.75}]
}

# switch columns: run gate, stop gate, second inverter, first inverter
set pitch 3.2
set x1 0
set x2 $pitch
set x3 [expr {2 * $pitch}]
set x4 [expr {3 * $pitch}]

pfet pfet_01v8 MRP $x1 0.42 0.15
nfet nfet_01v8 MRN $x1 0.42 0.15
pfet pfet_01v8 MSP $x2 0.42 0.15
nfet nfet_01v8 MSN $x2 0.42 0.15
pfet pfet_01v8 MBP $x3 0.84 0.15
nfet nfet_01v8 MBN $x3 0.42 0.15
pfet pfet_01v8 MIP $x4 0.84 0.15
nfet nfet_01v8 MIN $x4 0.42 0.15

# follower: the tail device on the VDD line, the input pair in a well of its
# own on the tail, the mirror under the pair. The two devices of each pair
# share the ring side between them.
set tail_x 13.4
set dump_pair_x 18.2
set vg_pair_x [expr {$dump_pair_x + 2.43}]
set mirror_x [expr {($dump_pair_x + $vg_pair_x) / 2.0}]
set load_x [expr {$mirror_x - 1.715}]
set diode_x [expr {$mirror_x + 1.715}]

pfet pfet_01v8 MT $tail_x 4 2
pfet pfet_01v8_lvt M2 $dump_pair_x 4 1
pfet pfet_01v8_lvt M1 $vg_pair_x 4 1
nfet nfet_01v8 M4 $load_x 2 2
nfet nfet_01v8 M3 $diode_x 2 2

# VDD well over the switch pfets and the tail device
rect nwell -1.055 [expr {$vdd_line - 0.265}] $tail_x [expr {$vdd_line + 3.575}]

# supply lines, VDD stopping short of the input pair's ring
rect metal1 -0.765 [expr {$vdd_line - 0.115}] [expr {$tail_x + 1.69}] [expr {$vdd_line + 0.115}]
rect metal1 -0.765 [expr {$vss_line - 0.115}] [expr {$diode_x + 1.69}] [expr {$vss_line + 0.115}]

# SUM: on metal1 alone, left of the run gate and away from every gate line
set sum_x -1.4
foreach row [list $pfet_row $nfet_row] {
    rect metal1 [expr {$sum_x - 0.15}] [expr {$row - 0.16}] [expr {$x1 - 0.105}] [expr {$row + 0.16}]
}
rect metal1 [expr {$sum_x - 0.15}] [expr {$nfet_row - 0.16}] [expr {$sum_x + 0.15}] [expr {$pfet_row + 0.16}]

# inverter sources to the supply lines, on metal1
set supply_x [expr {$x3 + 1.6}]
foreach row [list $pfet_row $nfet_row] line [list $vdd_line $vss_line] {
    rect metal1 [expr {$x3 + 0.105}] [expr {$row - 0.16}] [expr {$x4 - 0.105}] [expr {$row + 0.16}]
    set low [expr {min($row, $line) - 0.16}]
    set high [expr {max($row, $line) + 0.16}]
    rect metal1 [expr {$supply_x - 0.15}] $low [expr {$supply_x + 0.15}] $high
}

# switch sources and drains to metal2, both rows alike
set sink_x [expr {$x1 + 1.6}]
set dump_x [expr {$x2 + 1.0}]
set stop_p_x [expr {$x2 + 2.2}]
set stop_n_x [expr {$x4 + 1.0}]
set stop_x [expr {$x4 + 2.2}]
foreach row [list $pfet_row $nfet_row] {
    contact $x1 1 $row
    contact $x2 -1 $row
    horizontal metal2 $row [expr {$x1 + 0.105}] [expr {$x2 - 0.105}]
    contact $x2 1 $row
    horizontal metal2 $row [expr {$x2 + 0.105}] [expr {$dump_x + 0.185}]
    contact $x3 -1 $row
    horizontal metal2 $row [expr {$stop_p_x - 0.185}] [expr {$x3 - 0.105}]
    contact $x4 1 $row
    horizontal metal2 $row [expr {$x4 + 0.105}] [expr {$stop_n_x + 0.185}]
}
set middle [expr {($vdd_line + $vss_line) / 2}]
foreach x [list $sink_x $dump_x] {
    vertical metal3 $x [expr {$nfet_row - 0.2}] [expr {$pfet_row + 0.2}]
    foreach y [list $pfet_row $nfet_row] {
        via2 $x $y
    }
}

# gate lines above the pfets and below the nfets
set top_inner 6.4
set top_outer 7.0
set bottom_inner -2.9
set bottom_outer -3.5

proc gate {x from to} {
    set low [expr {min($from, $to - 0.16)}]
    set high [expr {max($from, $to + 0.16)}]
    rect metal1 [expr {$x - 0.145}] $low [expr {$x + 0.145}] $high
    via1 $x $to
}

gate $x1 [pfet_gate 0.42] $top_outer
gate $x2 [pfet_gate 0.42] $top_inner
gate $x3 [pfet_gate 0.84] $top_inner
gate $x4 [pfet_gate 0.84] $top_outer
gate $x1 [nfet_gate 0.42] $bottom_outer
gate $x2 [nfet_gate 0.42] $bottom_inner
gate $x3 [nfet_gate 0.42] $bottom_outer
gate $x4 [nfet_gate 0.42] $bottom_inner

# stop_n: first inverter to the second, the run nfet and the stop pfet
horizontal metal2 $top_inner [expr {$x2 - 0.16}] [expr {$stop_n_x + 0.185}]
horizontal metal2 $bottom_outer [expr {$x1 - 0.16}] [expr {$stop_n_x + 0.185}]
vertical metal3 $stop_n_x [expr {$bottom_outer - 0.2}] [expr {$top_inner + 0.2}]
foreach y [list $top_inner $pfet_row $nfet_row $bottom_outer] {
    via2 $stop_n_x $y
}

# stop_p: second inverter to the run pfet and the stop nfet
horizontal metal2 $top_outer [expr {$x1 - 0.16}] [expr {$stop_p_x + 0.185}]
horizontal metal2 $bottom_inner [expr {$x2 - 0.16}] [expr {$stop_p_x + 0.185}]
vertical metal3 $stop_p_x [expr {$bottom_inner - 0.2}] [expr {$top_outer + 0.2}]
foreach y [list $top_outer $pfet_row $nfet_row $bottom_inner] {
    via2 $stop_p_x $y
}

# STOP
horizontal metal2 $top_outer [expr {$x4 - 0.16}] [expr {$stop_x + 0.185}]
horizontal metal2 $bottom_inner [expr {$x4 - 0.16}] [expr {$stop_x + 0.185}]
vertical metal3 $stop_x [expr {$bottom_inner - 0.2}] [expr {$top_outer + 0.2}]
foreach y [list $top_outer $bottom_inner] {
    via2 $stop_x $y
}

# follower sources to their rings: VDD for the tail device, tail for the
# pair, VSS for the mirror
proc strap {x y0 y1} {
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}
strap [expr {$tail_x - 1.145}] $vdd_line [expr {$pfet_row + 0.3}]
strap [expr {$dump_pair_x - 0.645}] $vdd_line [expr {$pfet_row + 0.3}]
strap [expr {$vg_pair_x - 0.645}] $vdd_line [expr {$pfet_row + 0.3}]
strap [expr {$load_x - 1.145}] [expr {$nfet_row - 0.3}] $vss_line
strap [expr {$diode_x - 1.145}] [expr {$nfet_row - 0.3}] $vss_line

# the metal1 of the two rings of the pair stops 0.05 um short of the shared
# side, so it is bridged there
rect metal1 [expr {$mirror_x - 0.12}] [expr {$vdd_line - 0.115}] [expr {$mirror_x + 0.12}] [expr {$vdd_line + 0.115}]

# tail: MT drain across to the source of M2
set tail_y 5.0
rect metal1 [expr {$tail_x + 1.03}] [expr {$tail_y - 0.15}] [expr {$dump_pair_x - 0.53}] [expr {$tail_y + 0.15}]

# DUMP: stop gate, M2 and M4 drains, which line up
set dump_drain_x [expr {$dump_pair_x + 0.645}]
set pair_drain_y 3.2
set mirror_drain_y -0.8
horizontal metal2 $middle [expr {$dump_x - 0.185}] [expr {$dump_drain_x + 0.16}]
via2 $dump_x $middle
rect metal2 [expr {$dump_drain_x - 0.16}] [expr {$mirror_drain_y - 0.16}] \
    [expr {$dump_drain_x + 0.16}] [expr {$pair_drain_y + 0.16}]
via1 $dump_drain_x $pair_drain_y
via1 $dump_drain_x $mirror_drain_y

# mirror: M1 drain down to M3 drain, then to both gates on a line under the mirror
set gate_line_y -4.0
set vg_drain_x [expr {$vg_pair_x + 0.645}]
set diode_drain_x [expr {$diode_x + 1.145}]
rect metal2 [expr {$vg_drain_x - 0.16}] [expr {$mirror_drain_y - 0.16}] \
    [expr {$vg_drain_x + 0.16}] [expr {$pair_drain_y + 0.16}]
via1 $vg_drain_x $pair_drain_y
horizontal metal2 $mirror_drain_y [expr {$vg_drain_x - 0.16}] [expr {$diode_drain_x + 0.16}]
rect metal2 [expr {$diode_drain_x - 0.16}] [expr {$gate_line_y - 0.16}] \
    [expr {$diode_drain_x + 0.16}] [expr {$mirror_drain_y + 0.16}]
via1 $diode_drain_x $mirror_drain_y
via1 $diode_drain_x $gate_line_y
foreach x [list $load_x $diode_x] {
    rect metal1 [expr {$x - 0.15}] [expr {$gate_line_y - 0.15}] [expr {$x + 0.15}] [nfet_gate 2]
}
rect metal1 [expr {$load_x - 0.15}] [expr {$gate_line_y - 0.15}] [expr {$diode_drain_x + 0.13}] [expr {$gate_line_y + 0.15}]

# follower inputs leave at the top
set input_y 8.6
foreach x [list $tail_x $dump_pair_x $vg_pair_x] {
    rect metal1 [expr {$x - 0.15}] [pfet_gate 4] [expr {$x + 0.15}] $input_y
}

pin SUM metal1 $sum_x $middle
pin SINK metal3 $sink_x $middle
pin DUMP metal3 $dump_x $middle
pin STOP metal3 $stop_x $middle
pin PBIAS metal1 $tail_x [expr {$input_y - 0.15}]
pin SENSE metal1 $dump_pair_x [expr {$input_y - 0.15}]
pin VG metal1 $vg_pair_x [expr {$input_y - 0.15}]
pin VDD metal1 $x3 $vdd_line
pin VSS metal1 $x3 $vss_line

gds write matramp_stop_switch.gds
quit -noprompt
