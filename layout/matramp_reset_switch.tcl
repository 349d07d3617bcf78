load matramp_reset_switch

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
# device is moved until the middle of that box is at x y
proc device {type name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name l 0.15 nf 1 {*}$args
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

# the pfets hang from the VDD ring side and the nfets from the VSS ring side,
# so that every diffusion edge facing the middle lines up
set pitch 3.2
set vdd_line 2.4
set vss_line 0
set pfet_row [expr {$vdd_line + 0.685}]
set nfet_row [expr {$vss_line - 0.685}]

proc pfet {name column w} {
    global pitch vdd_line
    device pfet_01v8 $name [expr {$column * $pitch}] [expr {$vdd_line + $w / 2.0 + 0.655}] \
        w $w topc 1 botc 0 viagb 100
}

proc nfet {name column w {model nfet_01v8}} {
    global pitch vss_line
    device $model $name [expr {$column * $pitch}] [expr {$vss_line - $w / 2.0 - 0.63}] \
        w $w topc 0 botc 1 viagt 100
}

# columns: S1, S2, S3, the inverter to rsth, the input inverter
pfet MS1P 0 0.42
nfet MS1N 0 0.42 nfet_01v8_lvt
pfet MS2P 1 2
nfet MS2N 1 1
pfet MS3P 2 0.42
nfet MS3N 2 0.42
pfet MI2P 3 0.84
nfet MI2N 3 0.42
pfet MI1P 4 0.84
nfet MI1N 4 0.42

set x1 0
set x2 $pitch
set x3 [expr {2 * $pitch}]
set x4 [expr {3 * $pitch}]
set x5 [expr {4 * $pitch}]

# one well over the pfet row
rect nwell -1.055 [expr {$vdd_line - 0.265}] [expr {$x5 + 1.055}] [expr {$vdd_line + 3.575}]

# supply lines on the ring sides that face the middle
rect metal1 -0.765 [expr {$vdd_line - 0.115}] [expr {$x5 + 0.765}] [expr {$vdd_line + 0.115}]
rect metal1 -0.765 [expr {$vss_line - 0.115}] [expr {$x5 + 0.765}] [expr {$vss_line + 0.115}]

# SUM: on metal1 alone, left of S1 and away from every gate line
set sum_x -1.4
foreach row [list $pfet_row $nfet_row] {
    rect metal1 [expr {$sum_x - 0.15}] [expr {$row - 0.16}] [expr {$x1 - 0.105}] [expr {$row + 0.16}]
}
rect metal1 [expr {$sum_x - 0.15}] [expr {$nfet_row - 0.16}] [expr {$sum_x + 0.15}] [expr {$pfet_row + 0.16}]

# inverter sources to the supply lines, on metal1
set supply_x [expr {$x4 + 1.6}]
foreach row [list $pfet_row $nfet_row] line [list $vdd_line $vss_line] {
    rect metal1 [expr {$x4 + 0.105}] [expr {$row - 0.16}] [expr {$x5 - 0.105}] [expr {$row + 0.16}]
    set low [expr {min($row, $line) - 0.16}]
    set high [expr {max($row, $line) + 0.16}]
    rect metal1 [expr {$supply_x - 0.15}] $low [expr {$supply_x + 0.15}] $high
}

# sources and drains to metal2, both rows alike
set mid_left_x [expr {$x1 + 1.6}]
set out_x [expr {$x2 + 1.0}]
set mid_right_x [expr {$x2 + 2.2}]
set vg_x [expr {$x3 + 1.0}]
set rsth_x [expr {$x3 + 2.2}]
set rstb_x [expr {$x5 + 1.0}]
set rst_x [expr {$x5 + 2.2}]
foreach row [list $pfet_row $nfet_row] {
    contact $x1 1 $row
    contact $x2 -1 $row
    horizontal metal2 $row [expr {$x1 + 0.105}] [expr {$x2 - 0.105}]
    contact $x2 1 $row
    horizontal metal2 $row [expr {$x2 + 0.105}] [expr {$out_x + 0.185}]
    contact $x3 -1 $row
    horizontal metal2 $row [expr {$mid_right_x - 0.185}] [expr {$x3 - 0.105}]
    contact $x3 1 $row
    horizontal metal2 $row [expr {$x3 + 0.105}] [expr {$vg_x + 0.185}]
    contact $x4 -1 $row
    horizontal metal2 $row [expr {$rsth_x - 0.185}] [expr {$x4 - 0.105}]
    contact $x5 1 $row
    horizontal metal2 $row [expr {$x5 + 0.105}] [expr {$rstb_x + 0.185}]
}

# mid joins S1 and S2 on each row, and reaches S3 across the middle
set middle [expr {($vdd_line + $vss_line) / 2}]
horizontal metal2 $middle [expr {$mid_left_x - 0.185}] [expr {$mid_right_x + 0.185}]
foreach x [list $mid_left_x $mid_right_x] {
    vertical metal3 $x [expr {$nfet_row - 0.2}] [expr {$pfet_row + 0.2}]
    foreach y [list $pfet_row $middle $nfet_row] {
        via2 $x $y
    }
}
foreach x [list $out_x $vg_x] {
    vertical metal3 $x [expr {$nfet_row - 0.2}] [expr {$pfet_row + 0.2}]
    foreach y [list $pfet_row $nfet_row] {
        via2 $x $y
    }
}

# gate lines: rstb and rsth above the pfets and below the nfets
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

# middle of the generated gate contact: above a pfet, below an nfet
proc pfet_gate {w} {
    global vdd_line
    return [expr {$vdd_line + 0.475 + $w + 0.32}]
}

proc nfet_gate {w} {
    global vss_line
    return [expr {$vss_line - 0.475 - $w - 0.275}]
}

gate $x1 [pfet_gate 0.42] $top_inner
gate $x2 [pfet_gate 2] $top_inner
gate $x3 [pfet_gate 0.42] $top_outer
gate $x4 [pfet_gate 0.84] $top_inner
gate $x5 [pfet_gate 0.84] $top_outer
gate $x1 [nfet_gate 0.42] $bottom_inner
gate $x2 [nfet_gate 1] $bottom_inner
gate $x3 [nfet_gate 0.42] $bottom_outer
gate $x4 [nfet_gate 0.42] $bottom_outer
gate $x5 [nfet_gate 0.42] $bottom_inner

# rstb
horizontal metal2 $top_inner [expr {$x1 - 0.16}] [expr {$rstb_x + 0.185}]
horizontal metal2 $bottom_outer [expr {$x3 - 0.16}] [expr {$rstb_x + 0.185}]
vertical metal3 $rstb_x [expr {$bottom_outer - 0.2}] [expr {$top_inner + 0.2}]
foreach y [list $top_inner $pfet_row $nfet_row $bottom_outer] {
    via2 $rstb_x $y
}

# rsth
horizontal metal2 $top_outer [expr {$x3 - 0.16}] [expr {$rsth_x + 0.185}]
horizontal metal2 $bottom_inner [expr {$x1 - 0.16}] [expr {$rsth_x + 0.185}]
vertical metal3 $rsth_x [expr {$bottom_inner - 0.2}] [expr {$top_outer + 0.2}]
foreach y [list $top_outer $pfet_row $nfet_row $bottom_inner] {
    via2 $rsth_x $y
}

# RST
horizontal metal2 $top_outer [expr {$x5 - 0.16}] [expr {$rst_x + 0.185}]
horizontal metal2 $bottom_inner [expr {$x5 - 0.16}] [expr {$rst_x + 0.185}]
vertical metal3 $rst_x [expr {$bottom_inner - 0.2}] [expr {$top_outer + 0.2}]
foreach y [list $top_outer $bottom_inner] {
    via2 $rst_x $y
}

pin SUM metal1 $sum_x $middle
pin OUT metal3 $out_x $middle
pin VG metal3 $vg_x $middle
pin RST metal3 $rst_x $middle
pin VDD metal1 $x3 $vdd_line
pin VSS metal1 $x3 $vss_line

gds write matramp_reset_switch.gds
quit -noprompt
