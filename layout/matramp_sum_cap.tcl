load matramp_sum_cap

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# unit and pitch of matramp_cap
set unit 24.82
set pitch_x 27.88
set pitch_y 26.42
set columns 6
set rows 4

# offsets inside one generated unit, from its lower left corner
set plate_low 0.395
set plate_high 24.825
set strip_low 26.18
set unit_width 26.68
set unit_height 25.22

# active units in the middle two rows, dummies around them
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set active [expr {$row >= 1 && $row <= 2 && $column >= 1 && $column <= 4}]
        set name [expr {$active ? "cs" : "dummy"}]_${row}_${column}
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

# VSS: one sheet of metal 3 under every bottom plate
set right [expr {($columns - 1) * $pitch_x + $unit_width}]
set top [expr {($rows - 1) * $pitch_y + $unit_height}]
rect metal3 0 0 $right $top

# SUM: the top plates are joined across the gap between the active rows, and
# the bus leaves the array on the left, past one dummy. It stays in that gap,
# so the metal 3 sheet shields SUM from the substrate except at the pin stub.
for {set column 1} {$column <= 4} {incr column} {
    set x [expr {$column * $pitch_x}]
    rect metal4 [expr {$x + $plate_low}] [expr {$pitch_y + $plate_high}] \
        [expr {$x + $plate_high}] [expr {2 * $pitch_y + $plate_low}]
}
set bus_low [expr {$pitch_y + $unit_height + 0.34}]
set bus_high [expr {2 * $pitch_y - 0.34}]
rect metal4 -3 $bus_low [expr {4 * $pitch_x + $plate_high}] $bus_high

pin SUM metal4 -2.5 [expr {($bus_low + $bus_high) / 2}]
pin VSS metal3 [expr {$right - 1}] [expr {$top / 2}]

gds write matramp_sum_cap.gds
quit -noprompt
