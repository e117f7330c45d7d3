# start from an empty cell, because load would read a copy left in the folder by an earlier run
file delete -force elbtherm_comparator.mag
units internal
snap internal
drc off

proc grid {value} {return [expr {round($value * 200)}]}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

# via stack from level to level (0 li, 1 metal1, 2 metal2, 3 metal3, 4 metal4)
# Via1 pads are narrow across a strip, so that they clear the next strip of a 0.15 um device.
proc stack {x y from to} {
    set metals {locali metal1 metal2 metal3 metal4}
    set cuts {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    for {set level $from} {$level < $to} {incr level} {
        lassign [lrange $cuts [expr {2 * $level}] end] cut size
        set half [expr {$size / 2}]
        set pads [dict create \
            locali [list $half $half] metal1 [list $half [expr {$half + 0.06}]] \
            metal2 [list [expr {$half + 0.06}] [expr {$half + 0.06}]] \
            metal3 {0.25 0.25} metal4 [list [expr {$half + 0.06}] [expr {$half + 0.06}]]]
        if {$cut eq "via1"} {dict set pads metal1 [list $half [expr {$half + 0.03}]]}
        if {$cut eq "mcon"} {dict set pads metal1 [list [expr {$half + 0.03}] [expr {$half + 0.06}]]}
        foreach metal [lrange $metals $level [expr {$level + 1}]] {
            lassign [dict get $pads $metal] px py
            rect $metal [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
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

proc column {x y0 y1} {rect metal3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1}

# device kinds: device w l fingers
set kinds {
    pair   {sky130_fd_pr__pfet_01v8 12 2 3}
    load   {sky130_fd_pr__pfet_01v8_lvt 6 2 1}
    tail   {sky130_fd_pr__pfet_01v8_lvt 0.42 6 1}
    clock  {sky130_fd_pr__pfet_01v8 0.42 0.15 1}
    keep   {sky130_fd_pr__pfet_01v8 0.42 1 1}
    latch  {sky130_fd_pr__nfet_01v8 2 1 1}
    reset  {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
    switch {sky130_fd_pr__nfet_01v8 1 0.15 1}
    filter {sky130_fd_pr__pfet_01v8 8 8 4}
    feed   {sky130_fd_pr__pfet_01v8 0.42 8 1}
}

# The generators leave the box in their own cell, so every device cell is made before the top cell is loaded.
set cells {}
foreach {kind values} $kinds {
    lassign $values device w l fingers
    dict set cells $kind [magic::gencell_makecell sky130::$device w $w l $l nf $fingers guard 0 topc 1 botc 0]
    dict set cells $kind.dummy [magic::gencell_makecell sky130::$device w $w l $l nf 1 guard 0 topc 1 botc 0]
}
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 24 l 24]

load elbtherm_comparator
cellname delete "(UNNAMED)"
box values 0 0 0 0

# One row of units centred on origin above base, with its tap bus from -span to span.
# A unit is {kind even odd gate}, the nets of its even strips, odd strips and gate, or {kind D}
# for a dummy tied to the tap. Strips of the tap's net run down to the tap, every other net has
# an m2 track below the row, and each gate net an m2 track above it. A row given the order of its
# tracks runs every track over its whole width, so that both sides of a pair see the same wiring.
# The generator puts diffusion strip i at (i - nf/2)(l + 0.29) from the cell's origin, the
# diffusion between -w/2 - 0.18 and w/2 - 0.155, and gate contacts just above w/2.
proc row {units base tapnet span {origin 0} {order {}}} {
    global kinds cells
    set gap 0.6
    set width [expr {-$gap}]
    set tall 0
    set sd {}
    set gates {}
    foreach unit $units {
        lassign $unit kind even odd gate
        lassign [dict get $kinds $kind] device w l fingers
        if {$even eq "D"} {set fingers 1}
        set width [expr {$width + $fingers * ($l + 0.29) + 0.29 + $gap}]
        set tall [expr {max($tall, $w)}]
        if {$even eq "D"} continue
        foreach net [list $even $odd] {
            if {$net ne $tapnet && $net ni $sd} {lappend sd $net}
        }
        if {$gate ni $gates} {lappend gates $gate}
    }
    if {$order ne {}} {set sd $order}
    set tapy [expr {$base + 0.7}]
    set tracks {}
    set index [llength $sd]
    foreach net $sd {
        incr index -1
        dict set tracks sd:$net [list [expr {$tapy + 0.8 * ($index + 1)}] 1e9 -1e9]
    }
    set y [expr {$tapy + 0.8 * [llength $sd] + 0.7 + $tall / 2.0 + 0.2}]
    set top [expr {$y + $tall / 2.0}]
    set index 0
    foreach net $gates {
        dict set tracks gate:$net [list [expr {$top + 0.84 + 0.8 * $index}] 1e9 -1e9]
        incr index
    }
    set last [expr {$top + 0.34 + 0.8 * [llength $gates]}]
    set pmos [string match *pfet* [lindex [dict get $kinds [lindex $units 0 0]] 0]]
    set ceiling [expr {$top + 0.34}]
    if {$pmos} {
        # tall rows get a second tap above the gate tracks, reached through the dummies, for latch-up
        set well_top [expr {$top + 0.6}]
        if {$tall > 10} {
            set ceiling [expr {$last + 0.5}]
            tap nsubdiff nsubdiffcont [expr {$origin - $span}] [expr {$origin + $span}] $ceiling
            set last [expr {$ceiling + 0.25}]
            set well_top [expr {$ceiling + 0.45}]
        }
        tap nsubdiff nsubdiffcont [expr {$origin - $span}] [expr {$origin + $span}] $tapy
        rect nwell [expr {$origin - $span - 0.4}] [expr {$tapy - 0.45}] [expr {$origin + $span + 0.4}] $well_top
    } else {
        tap psubdiff psubdiffcont [expr {$origin - $span}] [expr {$origin + $span}] $tapy
    }

    set cursor [expr {$origin - $width / 2}]
    foreach unit $units {
        lassign $unit kind even odd gate
        lassign [dict get $kinds $kind] device w l fingers
        set pitch [expr {$l + 0.29}]
        set dummy [expr {$even eq "D"}]
        if {$dummy} {set fingers 1}
        set x0 [expr {$cursor + 0.145}]
        set x1 [expr {$x0 + $fingers * $pitch}]
        set center [expr {$x0 + $fingers * $pitch / 2}]
        set bottom [expr {$y - $w / 2.0}]
        set unit_top [expr {$y + $w / 2.0}]
        box values [grid $center] [grid $y] [grid $center] [grid $y]
        getcell [dict get $cells [expr {$dummy ? "$kind.dummy" : $kind}]] child 0 0
        if {$dummy} {
            rect metal1 [expr {$x0 - 0.115}] $tapy [expr {$x1 + 0.115}] [expr {max($ceiling, $unit_top + 0.34)}]
        } else {
            for {set strip 0} {$strip <= $fingers} {incr strip} {
                set x [expr {$x0 + $strip * $pitch}]
                set net [expr {$strip % 2 ? $odd : $even}]
                if {$net eq $tapnet} {
                    rect metal1 [expr {$x - 0.115}] $tapy [expr {$x + 0.115}] [expr {$bottom + 0.1}]
                    continue
                }
                lassign [dict get $tracks sd:$net] ty lo hi
                rect metal1 [expr {$x - 0.115}] $ty [expr {$x + 0.115}] [expr {$bottom + 0.1}]
                stack $x $ty 1 2
                dict set tracks sd:$net [list $ty [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            }
            rect metal1 $x0 $unit_top $x1 [expr {$unit_top + 0.34}]
            lassign [dict get $tracks gate:$gate] ty lo hi
            rect metal1 [expr {$center - 0.115}] [expr {$unit_top + 0.17}] [expr {$center + 0.115}] $ty
            stack $center $ty 1 2
            dict set tracks gate:$gate [list $ty [expr {min($lo, $center)}] [expr {max($hi, $center)}]]
        }
        set cursor [expr {$x1 + 0.145 + $gap}]
    }
    if {$order ne {}} {
        set spans [lmap {key track} $tracks {lrange $track 1 2}]
        set lo_all [tcl::mathfunc::min {*}[join $spans]]
        set hi_all [tcl::mathfunc::max {*}[join $spans]]
        foreach {key track} $tracks {dict set tracks $key [list [lindex $track 0] $lo_all $hi_all]}
    }
    foreach {key track} $tracks {
        lassign $track ty lo hi
        rect metal2 [expr {$lo - 0.2}] [expr {$ty - 0.2}] [expr {$hi + 0.2}] [expr {$ty + 0.2}]
    }
    set extent [expr {$pmos ? max($last, $well_top) : $last}]
    return [dict create tracks $tracks tap $tapy top $extent y $y right [expr {$origin + $width / 2}]]
}

# m2 track of a net in a row, carried to x and up to m3 there
proc reach {row net x} {
    set found {}
    foreach key [list sd:$net gate:$net] {
        if {![dict exists $row tracks $key]} continue
        lassign [dict get $row tracks $key] ty lo hi
        rect metal2 [expr {min($x, $lo) - 0.2}] [expr {$ty - 0.2}] [expr {max($x, $hi) + 0.2}] [expr {$ty + 0.2}]
        stack $x $ty 2 3
        lappend found $ty
    }
    return $found
}

# one m3 column on a net through the rows that carry it
proc wire {net x rows {extra {}}} {
    set ys $extra
    foreach row $rows {lappend ys {*}[reach $row $net $x]}
    set ys [lsort -real $ys]
    column $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}]
}

proc tie {row x} {
    stack $x [dict get $row tap] 1 3
    return [dict get $row tap]
}

# Columns: supplies outside the rows, each pair of nets mirrored about the centre. The clocks run
# down the centre, because next to set_n or reset_n they unbalance the second latch that the keepers
# make with MA and MB, and the extracted cell then decided with a memory of about 50 uV.
set span 19.5
set vss_x -19.0
set vdd_x 19.0
set columns {
    integ_p -16 latch_p -14.5 reset_n -13 clock_bar -1.5
    tail 0 CLK 1.5 tail_gate 3 set_n 13 latch_n 14.5 integ_n 16
}

# integrating capacitors below the rows, mirrored so that their bottom-plate contacts face the centre
set mim_gap 1.0
set mim_x [expr {12.93 + $mim_gap}]
set mim_y 12.2
box values [grid -$mim_x] [grid $mim_y] [grid -$mim_x] [grid $mim_y]
getcell $mim child 0 0
box values [grid $mim_x] [grid $mim_y] [grid $mim_x] [grid $mim_y]
getcell $mim h child 0 0
rect metal3 -$mim_gap [expr {$mim_y - 3}] $mim_gap [expr {$mim_y + 3}]
set mim_top [expr {$mim_y + 12.2}]

# rows from the bottom: resets, latch and logic nmos, input pair and well capacitor in their own
# well, latch pmos, keepers, well resistors
set resets [row {
    {reset D} {reset VSS integ_p clock_bar} {reset VSS latch_p clock_bar} {reset VSS tail clock_bar}
    {reset latch_n VSS clock_bar} {reset integ_n VSS clock_bar} {reset D}
} [expr {$mim_top + 1.0}] VSS $span]
set latches [row {
    {switch D} {switch VSS reset_n latch_p} {latch VSS latch_p latch_n} {latch latch_n VSS latch_p}
    {switch set_n VSS latch_n} {switch D}
} [expr {[dict get $resets top] + 1.0}] VSS $span]
set pair [row {
    {pair D} {pair tail integ_p inp_hold} {pair tail integ_n INN}
    {pair integ_n tail INN} {pair integ_p tail inp_hold} {pair D}
} [expr {[dict get $latches top] + 1.5}] pair_well $span 0 {integ_p tail integ_n}]

# The capacitor row starts inside the top of the pair's well, so that both wells merge into one
# island, and its tap still clears the pair's upper tap by 0.3 um.
set filter [row {
    {filter pair_well pair_well VSS}
} [expr {[dict get $pair top] - 0.35}] pair_well $span]
set loads [row {
    {load D} {load integ_p latch_p latch_n} {tail VDD tail tail_gate} {load latch_n integ_n latch_p} {load D}
} [expr {[dict get $filter top] + 2.0}] VDD $span]
set keepers [row {
    {clock D} {clock VDD reset_n CLK} {keep VDD reset_n set_n} {keep set_n VDD reset_n} {clock set_n VDD CLK} {clock D}
} [expr {[dict get $loads top] + 0.6}] VDD $span]
set feed [row {
    {feed VDD well_mid VSS} {feed well_mid pair_well VSS}
} [expr {[dict get $keepers top] + 0.6}] VDD $span]

# pair and capacitor bodies on pair_well, fed from VDD through the resistors
set well_x 17.5
set well_ys [list [tie $pair $well_x] [tie $filter $well_x] {*}[reach $feed pair_well $well_x]]
column $well_x [expr {[lindex $well_ys 0] - 0.25}] [expr {[lindex $well_ys end] + 0.25}]
reach $filter VSS $vss_x
reach $feed VSS $vss_x

# return of the integrating capacitors on VSS
column 0 [expr {$mim_y - 3}] [tie $resets 0]

foreach {net x} $columns {
    switch $net {
        integ_p - integ_n {
            wire $net $x [list $resets $pair $loads] [list [expr {$mim_top + 1.5}]]
            stack $x [expr {$mim_top + 1.5}] 3 4
            rect metal4 [expr {$x - 0.4}] [expr {$mim_y + 10}] [expr {$x + 0.4}] [expr {$mim_top + 1.72}]
        }
        latch_p - latch_n {wire $net $x [list $resets $latches $loads]}
        tail {wire $net $x [list $resets $pair $loads]}
        default {set band_nets($net) $x}
    }
}

# input gates: INN out to the right edge, inp_hold to the left and up to metal4 for the copy
proc extend {row key x} {
    lassign [dict get $row tracks $key] y lo hi
    rect metal2 [expr {min($x, $lo) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $hi) + 0.2}] [expr {$y + 0.2}]
    return $y
}
set inn_y [extend $pair gate:INN [dict get $pair right]]
set hold_x -17.5
set hold_y [extend $pair gate:inp_hold $hold_x]
stack $hold_x $hold_y 2 4

# Reference copy, drawn as the DAC draws its array: the DAC's unit on a 3.3 by 3.6 um grid with
# widened plates, a metal4 line over every row and in every column gap, bottom plates through
# via2 onto a metal2 lane under each column, and a ring of dummies on VSS. The 32 x 32 units
# give 1024, and the 1025th replaces the ring dummy right of the spine where the top plate
# leaves through the top ring row.
set copy_x -135.6
set copy_y 7.0
proc column_x {column} {global copy_x; return [expr {$copy_x + $column * 3.3}]}
proc row_y {row} {global copy_y; return [expr {$copy_y + $row * 3.6}]}
proc plate {x y} {rect metal3 [expr {$x - 1.04}] [expr {$y - 1.3}] [expr {$x + 1.04}] [expr {$y + 0.94}]}
proc unit {column row} {
    set x [column_x $column]
    set y [row_y $row]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell elbtherm_cap_unit child 0 0
    plate $x $y
}
set spine_x [expr {[column_x 16] - 1.65}]
set bus_y [expr {$copy_y - 6.2}]
for {set column 0} {$column < 32} {incr column} {
    for {set row 0} {$row < 32} {incr row} {
        unit $column $row
        stack [column_x $column] [expr {[row_y $row] - 1.08}] 2 3
    }
    set lane_top [expr {$column == 16 ? 32 : 31}]
    rect metal2 [expr {[column_x $column] - 0.07}] $bus_y [expr {[column_x $column] + 0.07}] [expr {[row_y $lane_top] - 1.08}]
    stack [column_x $column] $bus_y 1 2
}
unit 16 32
stack [column_x 16] [expr {[row_y 32] - 1.08}] 2 3
rect metal2 [column_x 0] [expr {$bus_y - 0.17}] [column_x 31] [expr {$bus_y + 0.17}]

# dummy ring: bottom plates joined on metal3, top plates on metal4
set left [column_x -1]
set right [column_x 32]
set bottom [row_y -1]
set top [row_y 32]
for {set index -1} {$index <= 32} {incr index} {
    unit $index -1
    if {$index != 16} {unit $index 32}
    if {$index >= 0 && $index < 32} {unit -1 $index; unit 32 $index}
}
foreach y [list $bottom $top] {
    for {set column -1} {$column < 32} {incr column} {
        if {$y == $top && ($column == 15 || $column == 16)} continue
        rect metal3 [expr {[column_x $column] + 1.0}] [expr {$y - 0.3}] [expr {[column_x [expr {$column + 1}]] - 1.0}] [expr {$y + 0.3}]
    }
}
foreach x [list $left $right] {
    for {set row -1} {$row < 32} {incr row} {
        rect metal3 [expr {$x - 0.3}] [expr {[row_y $row] + 0.9}] [expr {$x + 0.3}] [expr {[row_y [expr {$row + 1}]] - 1.25}]
    }
    foreach row {0 15 31} {stack $x [expr {[row_y $row] + 1.62}] 3 4}
    rect metal4 [expr {$x - 0.45}] $bottom [expr {$x + 0.45}] $top
}
rect metal4 $left [expr {$bottom - 0.45}] $right [expr {$bottom + 0.45}]
rect metal4 $left [expr {$top - 0.45}] [expr {$spine_x - 0.55}] [expr {$top + 0.45}]
rect metal4 [expr {[column_x 17] - 0.6}] [expr {$top - 0.45}] $right [expr {$top + 0.45}]

# top plate
for {set row 0} {$row < 32} {incr row} {
    rect metal4 [expr {[column_x 0] - 1.85}] [expr {[row_y $row] - 0.45}] [expr {[column_x 31] + 1.85}] [expr {[row_y $row] + 0.45}]
}
for {set gap 0} {$gap <= 32} {incr gap} {
    set x [expr {[column_x $gap] - 1.65}]
    rect metal4 [expr {$x - 0.2}] [row_y 0] [expr {$x + 0.2}] [row_y 31]
}
rect metal4 [expr {$spine_x - 0.2}] [expr {$top - 0.45}] [column_x 16] [expr {$top + 0.45}]

# reference switch above the copy on its spine, as the DAC's top-plate switch, with a substrate tap
set stack_y [expr {$top + 2.8}]
set switch_x [expr {$spine_x + 0.22}]
set diffusion_bottom [expr {$stack_y + 0.6}]
box values [grid $switch_x] [grid [expr {$diffusion_bottom + 0.655}]] [grid $switch_x] [grid [expr {$diffusion_bottom + 0.655}]]
getcell [dict get $cells switch] child 0 0
rect metal4 [expr {$spine_x - 0.2}] [row_y 31] [expr {$spine_x + 0.2}] $stack_y
stack $spine_x $stack_y 1 4
rect metal1 [expr {$spine_x - 0.115}] $stack_y [expr {$spine_x + 0.115}] [expr {$diffusion_bottom + 0.1}]
set inp_y [expr {$stack_y - 0.7}]
rect metal1 [expr {$switch_x + 0.105}] $inp_y [expr {$switch_x + 0.335}] [expr {$diffusion_bottom + 0.1}]
stack [expr {$switch_x + 0.22}] $inp_y 1 2
rect metal2 [expr {$switch_x + 0.22}] [expr {$inp_y - 0.2}] [expr {$switch_x + 3.0}] [expr {$inp_y + 0.2}]
set sample_y [expr {$diffusion_bottom + 1.32}]
stack $switch_x $sample_y 1 2
rect metal2 $switch_x [expr {$sample_y - 0.2}] [expr {$switch_x + 3.0}] [expr {$sample_y + 0.2}]
set switch_tap [expr {$diffusion_bottom + 0.5}]
tap psubdiff psubdiffcont [expr {$spine_x - 5.0}] [expr {$spine_x - 1.5}] $switch_tap
stack [expr {$spine_x - 3.25}] $switch_tap 1 4
rect metal4 [expr {$spine_x - 3.47}] $top [expr {$spine_x - 3.03}] $switch_tap

# inp_hold from the spine over the copy and down to the pair
set hold_route -24.0
rect metal4 $spine_x [expr {$stack_y - 0.22}] [expr {$hold_route + 0.22}] [expr {$stack_y + 0.22}]
rect metal4 [expr {$hold_route - 0.22}] [expr {$hold_y - 0.22}] [expr {$hold_route + 0.22}] $stack_y
rect metal4 $hold_route [expr {$hold_y - 0.22}] $hold_x [expr {$hold_y + 0.22}]

# dummy ring on VSS
set ring_tie [expr {[row_y 6] + 1.62}]
rect metal4 $right [expr {$ring_tie - 0.3}] $vss_x [expr {$ring_tie + 0.3}]
stack $vss_x $ring_tie 3 4

# bottom plates of the copy on VSS
set copy_return [dict get $resets tap]
set copy_lead -28.0
rect metal2 [column_x 31] [expr {$bus_y - 0.17}] [expr {$copy_lead + 0.2}] [expr {$bus_y + 0.17}]
rect metal2 [expr {$copy_lead - 0.2}] $bus_y [expr {$copy_lead + 0.2}] $copy_return
rect metal2 $copy_lead [expr {$copy_return - 0.2}] $vss_x [expr {$copy_return + 0.2}]
stack $vss_x $copy_return 2 3

# standard cells on top, spaced so that every pin has its own drop to a metal4 band below them
set band [expr {[dict get $feed top] + 0.8}]
set band_order {CLK clock_bar tail_gate reset_n set_n}
foreach net $band_order {set band_y($net) [expr {$band + 0.5 + 1.0 * [lsearch $band_order $net]}]}
set rail [expr {$band + 0.5 + 1.0 * [llength $band_order] + 0.8}]

set cell_x -8.25
set placed {}
foreach {cell name gap} {
    tapvpwrvgnd_1 left 1.4 inv_1 clock_bar 2.4 nand3_1 tail 2.4 nand2_1 out 2.0 nand2_1 out_bar 1.4 tapvpwrvgnd_1 right 0
} {
    box values [grid $cell_x] [grid $rail] [grid $cell_x] [grid $rail]
    getcell sky130_fd_sc_hd__$cell child 0 0
    dict set placed $name $cell_x
    set width [dict get {tapvpwrvgnd_1 0.46 inv_1 1.38 nand3_1 1.84 nand2_1 1.38} $cell]
    set cell_x [expr {$cell_x + $width + $gap}]
}
set row_end $cell_x
rect metal1 -$span [expr {$rail - 0.24}] $span [expr {$rail + 0.24}]
rect metal1 -$span [expr {$rail + 2.48}] $span [expr {$rail + 2.96}]
rect nwell -8.44 [expr {$rail + 1.305}] [expr {$row_end + 0.19}] [expr {$rail + 2.91}]

# pin: contact at (px, py) in the cell, metal1 across to vx and up or down to vy, or up first
proc pin {cell px py vx vy {order across}} {
    global placed rail
    set x0 [dict get $placed $cell]
    set px [expr {$x0 + $px}]
    set vx [expr {$x0 + $vx}]
    set py [expr {$rail + $py}]
    set vy [expr {$rail + $vy}]
    stack $px $py 0 1
    lassign [expr {$order eq "across" ? [list $py $vx] : [list $vy $px]}] corner_y corner_x
    rect metal1 [expr {min($px, $vx) - 0.115}] [expr {$corner_y - 0.115}] [expr {max($px, $vx) + 0.115}] [expr {$corner_y + 0.115}]
    rect metal1 [expr {$corner_x - 0.115}] [expr {min($py, $vy) - 0.115}] [expr {$corner_x + 0.115}] [expr {max($py, $vy) + 0.115}]
    return [list $vx $vy]
}

# drop from a pin's via down to its net's band track
proc drop {net point} {
    global band_y
    lassign $point x y
    stack $x $y 1 2
    rect metal2 [expr {$x - 0.1}] [expr {$band_y($net) - 0.2}] [expr {$x + 0.1}] $y
    stack $x $band_y($net) 2 4
    return $x
}

set drops {}
lappend drops CLK [drop CLK [pin clock_bar 0.445 1.19 -1.1 1.19]]
lappend drops clock_bar [drop clock_bar [pin clock_bar 0.905 1.19 1.68 1.19]]
lappend drops set_n [drop set_n [pin tail 0.22 0.9 -1.4 0.9]]
lappend drops tail_gate [drop tail_gate [pin tail 0.605 1.4 -0.7 1.4]]
lappend drops CLK [drop CLK [pin tail 1.6 1.16 2.19 1.16]]
lappend drops reset_n [drop reset_n [pin tail 1.05 1.0 2.89 2.0 up]]
lappend drops set_n [drop set_n [pin out 1.1 1.2 1.68 1.2]]
lappend drops reset_n [drop reset_n [pin out_bar 1.1 1.2 1.68 1.2]]

# out: nand2 outputs cross over to the other gate's b input
set out_x [expr {[dict get $placed out] + 1.38 + 1.3}]
pin out 0.685 1.4 2.68 2.0 up
pin out_bar 0.26 1.19 -0.7 2.0
set out_bar_via [pin out 0.26 1.19 -0.5 1.19]
stack {*}[pin out_bar 0.685 1.4 0.685 2.0] 1 2
stack {*}$out_bar_via 1 2
lassign $out_bar_via x0 y0
rect metal2 [expr {$x0 - 0.15}] [expr {$y0 - 0.15}] [expr {$x0 + 0.15}] [expr {$rail + 2.15}]
rect metal2 [expr {$x0 - 0.15}] [expr {$rail + 1.85}] [expr {[dict get $placed out_bar] + 0.835}] [expr {$rail + 2.15}]

# band: metal4 tracks from the drops to the columns
foreach net $band_order {
    set x $band_nets($net)
    set xs [list $x]
    foreach {name drop_x} $drops {if {$name eq $net} {lappend xs $drop_x}}
    set xs [lsort -real $xs]
    rect metal4 [expr {[lindex $xs 0] - 0.22}] [expr {$band_y($net) - 0.22}] [expr {[lindex $xs end] + 0.22}] [expr {$band_y($net) + 0.22}]
    stack $x $band_y($net) 3 4
    switch $net {
        clock_bar {wire $net $x [list $resets] [list $band_y($net)]}
        tail_gate {wire $net $x [list $loads] [list $band_y($net)]}
        CLK {wire $net $x [list $resets $keepers] [list $band_y($net)]}
        default {wire $net $x [list $latches $keepers] [list $band_y($net)]}
    }
}

# supplies
foreach row [list $resets $latches] {lappend vss_ys [tie $row $vss_x]}
stack $vss_x $rail 1 3
column $vss_x [expr {[lindex $vss_ys 0] - 0.25}] [expr {$rail + 0.25}]
foreach row [list $loads $keepers $feed] {lappend vdd_ys [tie $row $vdd_x]}
stack $vdd_x [expr {$rail + 2.72}] 1 3
column $vdd_x [expr {[lindex $vdd_ys 0] - 0.25}] [expr {$rail + 2.97}]

# ports
set index 0
foreach {name layer x y} [list \
        VDD metal3 $vdd_x [expr {$rail + 2.72}] \
        VSS metal3 $vss_x $rail \
        INN metal2 [dict get $pair right] $inn_y \
        CLK metal3 $band_nets(CLK) [expr {$band_y(CLK) - 0.6}] \
        OUT metal1 $out_x [expr {$rail + 1.6}] \
        INP metal2 [expr {$switch_x + 2.8}] $inp_y \
        SAMPLE metal2 [expr {$switch_x + 2.8}] $sample_y] {
    box values [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $name c $layer
    port make [incr index]
}

# the unit cell is the DAC's, so it is never written from here
cellname writeable elbtherm_cap_unit false
select top cell
lassign [box values] x0 y0 x1 y1
puts "size [expr {($x1 - $x0) / 200.0}] um x [expr {($y1 - $y0) / 200.0}] um"
# save this cell and its generated devices, never the shared unit or the kit's cells
set devices [lsearch -all -inline -glob [cellname list allcells] sky130_fd_pr__*]
writeall force elbtherm_comparator {*}$devices
quit -noprompt
