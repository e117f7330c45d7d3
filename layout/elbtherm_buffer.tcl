# start from an empty cell, because load would read a copy left in the folder by an earlier run
file delete -force elbtherm_buffer.mag
units internal
snap internal
drc off
load elbtherm_buffer
cellname delete "(UNNAMED)"

proc grid {value} {return [expr {round($value * 200)}]}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

# via stack from level to level (0 li, 1 metal1, 2 metal2, 3 metal3, 4 metal4)
proc stack {x y from to} {
    set metals {locali metal1 metal2 metal3 metal4}
    set cuts {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    for {set level $from} {$level < $to} {incr level} {
        lassign [lrange $cuts [expr {2 * $level}] end] cut size
        set half [expr {$size / 2}]
        set pad [expr {$half + 0.06}]
        foreach metal [lrange $metals $level [expr {$level + 1}]] {
            rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc tap {diff contact x0 x1 y} {
    rect $diff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect locali [expr {$x0 + 0.17}] [expr {$y - 0.085}] [expr {$x1 - 0.17}] [expr {$y + 0.085}]
    rect $contact [expr {$x0 + 0.25}] [expr {$y - 0.085}] [expr {$x1 - 0.25}] [expr {$y + 0.085}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y - 0.2}] [expr {$x1 - 0.1}] [expr {$y + 0.2}]
    rect mcon [expr {$x0 + 0.25}] [expr {$y - 0.085}] [expr {$x1 - 0.25}] [expr {$y + 0.085}]
}

# one matched row centred on x = 0, sources down to the tap bus below it
# pattern letters: D dummy, A and B the two devices
# mode per letter: bar (drain tied to the gate bar) or the index of its m2 track
# each unit gets its own gate bar unless join is set
# The generator puts diffusion strip i at (i - nf/2)(l + 0.29) from the cell's origin, strips up to
# w/2 - 0.155 and gate contacts just above w/2, so the straps below rely on that geometry.
proc row {device w l nf pattern y modes join tapdiff tapcontact} {
    set pitch [expr {$l + 0.29}]
    set gap 0.6
    set cell [magic::gencell_makecell sky130::$device w $w l $l nf $nf guard 0 topc 1 botc 0]
    set dummy [magic::gencell_makecell sky130::$device w $w l $l nf 1 guard 0 topc 1 botc 0]
    set width [expr {-$gap}]
    foreach letter $pattern {
        set fingers [expr {$letter eq "D" ? 1 : $nf}]
        set width [expr {$width + $fingers * $pitch + 0.29 + $gap}]
    }
    set left [expr {-$width / 2}]
    set right [expr {$width / 2}]
    set bottom [expr {$y - $w / 2}]
    set top [expr {$y + $w / 2}]
    set tapy [expr {$bottom - 1.0}]
    tap $tapdiff $tapcontact $left $right $tapy
    if {$tapdiff eq "nsubdiff"} {
        rect nwell [expr {$left - 0.4}] [expr {$tapy - 0.45}] [expr {$right + 0.4}] [expr {$top + 0.6}]
    }

    set cursor $left
    set units {}
    foreach letter $pattern {
        set fingers [expr {$letter eq "D" ? 1 : $nf}]
        set x0 [expr {$cursor + 0.145}]
        set center [grid [expr {$x0 + $fingers * $pitch / 2}]]
        box values $center [grid $y] $center [grid $y]
        getcell [expr {$letter eq "D" ? $dummy : $cell}] child 0 0
        set x1 [expr {$x0 + $fingers * $pitch}]
        if {$letter eq "D"} {
            rect metal1 [expr {$x0 - 0.115}] [expr {$tapy}] [expr {$x1 + 0.115}] [expr {$top + 0.34}]
        } else {
            lappend units $letter $x0 $x1
            for {set strip 0} {$strip <= $fingers} {incr strip} {
                set x [expr {$x0 + $strip * $pitch}]
                if {$strip % 2 == 0} {
                    rect metal1 [expr {$x - 0.115}] $tapy [expr {$x + 0.115}] [expr {$bottom + 0.1}]
                    continue
                }
                foreach mode [dict get $modes $letter] {
                    if {$mode eq "bar"} {
                        rect metal1 [expr {$x - 0.115}] [expr {$top - 0.5}] [expr {$x + 0.115}] [expr {$top + 0.1}]
                    } else {
                        stack $x [expr {$bottom + 0.5 + 0.8 * $mode}] 1 2
                    }
                }
            }
            if {!$join} {rect metal1 $x0 $top $x1 [expr {$top + 0.34}]}
        }
        set cursor [expr {$x1 + 0.145 + $gap}]
    }
    if {$join} {
        rect metal1 [lindex $units 1] $top [lindex $units end] [expr {$top + 0.34}]
    }
    foreach track [lsort -unique [concat {*}[dict values $modes]]] {
        if {$track eq "bar"} continue
        set center [expr {$bottom + 0.5 + 0.8 * $track}]
        rect metal2 [lindex $units 1] [expr {$center - 0.2}] [lindex $units end] [expr {$center + 0.2}]
    }
    return [dict create units $units pitch $pitch tap $tapy top $top bottom $bottom right $right]
}

# rows from the bottom: mirror in two rows, input pair in its own tail well, bias and tail copies on VDD
set n2 [row sky130_fd_pr__nfet_01v8 4 4 4 {D B A A B D} 0 {A bar B 0} 1 psubdiff psubdiffcont]
set n1 [row sky130_fd_pr__nfet_01v8 4 4 4 {D A B B A D} 6.4 {A bar B 0} 1 psubdiff psubdiffcont]
set pair [row sky130_fd_pr__pfet_01v8 4 1 8 {D A B B A D} 13.0 {A 0 B {1 bar}} 0 nsubdiff nsubdiffcont]
set bias [row sky130_fd_pr__pfet_01v8_lvt 2 8 1 {D A A B A A A D} 19.5 {A 0 B bar} 1 nsubdiff nsubdiffcont]

proc track {row index} {return [expr {[dict get $row bottom] + 0.5 + 0.8 * $index}]}
proc bar {row} {return [expr {[dict get $row top] + 0.17}]}
proc gate {row unit} {
    set x0 [lindex [dict get $row units] [expr {3 * $unit + 1}]]
    return [expr {$x0 + [dict get $row pitch] / 2}]
}
proc vertical {x y0 y1} {rect metal3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1}

# input gates: the two A units of the pair on one m2 line
set vin_left [gate $pair 0]
set vin_right [gate $pair 3]
foreach x [list $vin_left $vin_right] {stack $x [bar $pair] 1 2}
rect metal2 $vin_left [expr {[bar $pair] - 0.2}] $vin_right [expr {[bar $pair] + 0.2}]

# tail: copies' drains to the pair's well and sources
set x -20
stack $x [dict get $pair tap] 1 3
stack $x [track $bias 0] 2 3
vertical $x [dict get $pair tap] [track $bias 0]

# mirror: pair drains to the mirror gates in both rows
set x [gate $n1 1]
foreach row [list $n1 $n2] {stack $x [bar $row] 1 3}
stack $x [track $pair 0] 2 3
vertical $x [bar $n2] [track $pair 0]

# output: pair and mirror drains, then the load on metal4
set x 15
foreach {row index} [list $pair 1 $n1 0 $n2 0] {stack $x [track $row $index] 2 3}
vertical $x [track $n2 0] [track $pair 1]
set vout_y 8
stack $x $vout_y 3 4

# load capacitor right of the rows, its top plate on the output
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
set mim_x [expr {[dict get $n1 right] + 1.5 + 11.93}]
box values [grid $mim_x] [grid 9] [grid $mim_x] [grid 9]
getcell $mim child 0 0
rect metal4 $x [expr {$vout_y - 0.4}] [expr {$mim_x - 9}] [expr {$vout_y + 0.4}]

# ground: both mirror taps and the load's bottom plate
set x [expr {[dict get $n1 right] - 3}]
foreach row [list $n1 $n2] {stack $x [dict get $row tap] 1 3}
vertical $x [dict get $n2 tap] [dict get $n1 tap]
rect metal3 [expr {$x - 0.3}] [expr {[dict get $n1 tap] - 0.3}] [expr {$mim_x - 11}] [expr {[dict get $n1 tap] + 0.3}]

# ports
set index 0
foreach {name layer x y} [list \
        VDD metal1 0 [dict get $bias tap] \
        VSS metal1 0 [dict get $n2 tap] \
        IBIAS metal1 0 [bar $bias] \
        VIN metal2 0 [bar $pair] \
        VOUT metal3 15 [expr {$vout_y - 2}]] {
    box values [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $name c $layer
    port make [incr index]
}

select top cell
lassign [box values] x0 y0 x1 y1
puts "size [expr {($x1 - $x0) / 200.0}] um x [expr {($y1 - $y0) / 200.0}] um"
writeall force
quit -noprompt
