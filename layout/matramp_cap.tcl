load matramp_cap

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# unit of the schematic at the generator's own pitch
set unit 24.82
set pitch_x 27.88
set pitch_y 26.42
set columns 6
set rows 4

# offsets inside one unit, from its lower left corner
set plate_low 0.395
set plate_high 24.825
set strip_low 26.18
set strip_high 26.66
set unit_width 26.68
set unit_height 25.22

# eight units in the middle two rows, the ring around them dummies
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set active [expr {$row >= 1 && $row <= 2 && $column >= 1 && $column <= 4}]
        set name [expr {$active ? "cf" : "dummy"}]_${row}_${column}
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $unit l $unit
        if {!$active} {
            rect metal4 [expr {$x + $plate_high}] [expr {$y + $plate_low}] \
                [expr {$x + $strip_low}] [expr {$y + $plate_high}]
        }
    }
}
select clear

# BOT: the bottom plates on m3 are one sheet
set right [expr {($columns - 1) * $pitch_x + $unit_width}]
set top [expr {($rows - 1) * $pitch_y + $unit_height}]
rect metal3 0 0 $right $top

# TOP: the top plate (m4), the first terminal of the kit's device, goes to the
# summing node and is shielded from the substrate by its bottom plate. The
# dummies are shorted to BOT, so that what the active plates couple to them
# adds to Cf and not to the summing node's load.
set gap_low [expr {$pitch_y + $unit_height - 0.06}]
set gap_high [expr {2 * $pitch_y + 0.06}]
for {set column 1} {$column <= 4} {incr column} {
    set x [expr {$column * $pitch_x}]
    rect metal4 [expr {$x + $plate_low}] [expr {$pitch_y + $plate_high}] \
        [expr {$x + $plate_high}] [expr {2 * $pitch_y + $plate_low}]
}
set bus_low [expr {$gap_low + 0.4}]
set bus_high [expr {$gap_high - 0.4}]
rect metal4 -3 $bus_low [expr {4 * $pitch_x + $plate_high}] $bus_high

pin TOP metal4 -2.5 [expr {($bus_low + $bus_high) / 2}]
pin BOT metal3 [expr {$right - 1}] [expr {$top / 2}]

gds write matramp_cap.gds
quit -noprompt
