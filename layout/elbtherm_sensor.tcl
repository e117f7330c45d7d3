set cap_x 34.8

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via stack from the first metal named to the last
proc stack {x y metals} {
    set cuts {m1 via1 m2 via2 m3 via3}
    foreach metal $metals {
        rect $metal [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    foreach metal [lrange $metals 0 end-1] {
        rect [dict get $cuts $metal] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Rows of one diode-connected device in shared guard rings, with a shorted dummy at either end.
# Sources run down to the ring and drains up into the gate bar, which the vctat straps reach by via.
# The offsets follow the generator: its core sits (gate_contact + 0.035) / 2 below the cell origin,
# poly runs 0.13 past the diffusion and the poly contact is 0.33 high.
proc rows {device count y0 straps} {
    global cells
    lassign [dict get $cells $device] row_cell dummy_cell w l fingers gate_contact y_guard
    set pitch [expr {$l + 0.29}]
    set half [expr {$fingers * $pitch / 2}]
    set dummy_x [expr {$half + 0.715 + $l / 2}]
    set row_pitch [expr {$w + 0.295 + $gate_contact + 2 * $y_guard}]
    set bars {}
    for {set row 0} {$row < $count} {incr row} {
        set yc [expr {$y0 + $row * $row_pitch}]
        set yd [expr {$yc - ($gate_contact + 0.035) / 2}]
        set ring_top [expr {$yd + $w / 2 + $gate_contact + 0.165 + $y_guard}]
        set ring_bottom [expr {$yd - $w / 2 - 0.13 - $y_guard}]
        set bar_bottom [expr {$yd + $w / 2 + 0.15}]
        set bar_top [expr {$yd + $w / 2 + $gate_contact + 0.5}]
        box position 0 ${yc}um
        getcell $row_cell child 0 0

        # dummies
        foreach side {-1 1} {
            set x [expr {$side * $dummy_x}]
            box position ${x}um ${yc}um
            getcell $dummy_cell child 0 0
            foreach stripe [list [expr {$x - $pitch / 2}] [expr {$x + $pitch / 2}]] {
                rect m1 [expr {$stripe - 0.115}] $ring_bottom [expr {$stripe + 0.115}] $yd
            }
            rect m1 [expr {$x - 0.115}] $yd [expr {$x + 0.115}] $ring_top
        }

        # sources down, drains up
        for {set j 0} {$j <= $fingers} {incr j} {
            set x [expr {($j - $fingers / 2.0) * $pitch}]
            if {$j % 2} {
                rect m1 [expr {$x - 0.115}] $ring_bottom [expr {$x + 0.115}] $yd
            } else {
                rect m1 [expr {$x - 0.115}] $yd [expr {$x + 0.115}] $bar_top
            }
        }

        # gate bar
        rect m1 [expr {-$half - 0.115}] $bar_bottom [expr {$half + 0.115}] $bar_top
        set bar [expr {($bar_bottom + $bar_top) / 2}]
        foreach x $straps {
            stack $x $bar {m1 m2}
        }
        lappend bars $bar
    }
    return [list [expr {$y0 - $row_pitch / 2}] [expr {$y0 + ($count - 0.5) * $row_pitch}] [lindex $bars 0] [lindex $bars end]]
}

# The generators leave the box in their own cell, so every device cell is made before the top cell is loaded.
# The pfet ring is 0.8025 um from its gates, so that half its row pitch lies on the 5 nm grid
# and the rings of neighbouring rows coincide.
set cells {}
foreach {device w l fingers gate_contact y_guard} {
    sky130_fd_pr__nfet_01v8 48 0.5 32 0.275 0.8
    sky130_fd_pr__pfet_01v8 4 16 4 0.32 0.8025
} {
    dict set cells $device [list \
        [magic::gencell_makecell sky130::$device w $w l $l nf $fingers topc 1 botc 0 guard 1 viagb 100 viagt 100 \
            set_x_to_guard [expr {$l + 1.36}] set_y_to_guard $y_guard] \
        [magic::gencell_makecell sky130::$device w $w l $l nf 1 topc 1 botc 0 guard 0] \
        $w $l $fingers $gate_contact $y_guard]
}
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 16 l 16]

# The nfet is one row of 32, drawn upright in a cell of its own and placed on its side,
# because its 48 um fingers would otherwise set the height of the whole core.
# Straps stand on drain stripes (multiples of 1.58 um), so that their pads leave m1 spacing to the sources.
cellname rename (UNNAMED) elbtherm_sensor_nfet
load elbtherm_sensor_nfet
box values 0 0 0 0
set nfet [rows sky130_fd_pr__nfet_01v8 1 0 {-11.06 0 11.06}]
set ring [lindex $nfet 1]
set bar [lindex $nfet 2]

# A plain load would read the previous elbtherm_sensor.mag from disk, so the top cell is created first.
cellname create elbtherm_sensor
load elbtherm_sensor
box values 0 0 0 0
getcell elbtherm_sensor_nfet 90 child 0 0

# Four pfet rows of 4 sit above and share the vctat strap that runs down the nfet gate bar.
# The nfet cell reaches 14.645 um above the centre once on its side, and 4.6 um more clears the n-well.
set pfet [rows sky130_fd_pr__pfet_01v8 4 [expr {14.645 + 4.6}] [list $bar]]
rect m2 [expr {$bar - 0.3}] -11.06 [expr {$bar + 0.3}] [lindex $pfet 3]

# Capacitor units sit either side of the nfet, mirrored so that both top plates face it.
# Their bottom plates reach the nfet ring below the top plate bridge, through stacks
# over source stripes (odd multiples of 0.79 um).
box position ${cap_x}um 0
getcell $cap_cell child 0 0
box position -${cap_x}um 0
getcell $cap_cell h child 0 0
rect m4 [expr {7.0 - $cap_x}] 4.53 [expr {$cap_x - 7.0}] 6.53
stack $bar 5.53 {m2 m3 m4}
foreach side {-1 1} {
    rect m3 [expr {$side * ($ring - 0.3)}] -12.15 [expr {$side * ($cap_x - 8.5)}] -5.23
    foreach y {-5.53 -11.85} {
        stack [expr {$side * $ring}] $y {m1 m2 m3}
    }
}

# ports
set index 1
foreach {name layer x y} [list VSENS m1 -40 [lindex $pfet 1] VSS m1 -$ring 0 VCTAT m2 $bar [lindex $pfet 3]] {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name n $layer
    port make $index
    incr index
}

select top cell
writeall force
quit -noprompt
