# start from an empty cell, because load would read a copy left in the folder by an earlier run
file delete -force elbtherm_dac.mag
units internal
snap internal
drc off
load elbtherm_dac
cellname delete "(UNNAMED)"

proc grid {value} {return [expr {round($value * 200)}]}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc place {cell x y {orientation ""}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell {*}$orientation child 0 0
}

# vias with their pads, each centred on (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc vertical {layer x y0 y1 {width 0.14}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}
proc horizontal {layer y x0 x1 {width 0.34}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

set port_index 0
# substrate tap row on VSS, from the buffer
proc tap {x0 x1 y} {
    rect psubdiff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect locali [expr {$x0 + 0.17}] [expr {$y - 0.085}] [expr {$x1 - 0.17}] [expr {$y + 0.085}]
    rect psubdiffcont [expr {$x0 + 0.25}] [expr {$y - 0.085}] [expr {$x1 - 0.25}] [expr {$y + 0.085}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y - 0.2}] [expr {$x1 - 0.1}] [expr {$y + 0.2}]
    rect mcon [expr {$x0 + 0.25}] [expr {$y - 0.085}] [expr {$x1 - 0.25}] [expr {$y + 0.085}]
}

proc port_label {name layer x y} {
    global port_index
    box values [expr {[grid $x] - 10}] [expr {[grid $y] - 10}] [expr {[grid $x] + 10}] [expr {[grid $y] + 10}]
    label $name c $layer
    port make [incr port_index]
}

# array grid: 32 x 32 units and a ring of dummies, units 3.3 um apart across and 3.6 um up
# (the bottom plate's via tab needs the extra height)
proc column_x {column} {return [expr {$column * 3.3}]}
proc row_y {row} {return [expr {$row * 3.6}]}

# Bits 9 to 6 take whole columns in mirrored pairs. Columns 15 and 16 hold bits 5 to 0 and the
# termination unit t, each the other rotated by half a turn, so every bit from 5 up has its
# centroid on the array's centre. Bits 0 and t are one unit each, on either side of it.
set pairs {9 8 9 7 9 8 9 6 9 8 9 7 9 8 9}
set centre15 {}
foreach {bit count} {5 16 4 8 3 4 2 2 1 1 0 1} {
    lappend centre15 {*}[lrepeat $count $bit]
}
set centre16 [lreplace [lreverse $centre15] 0 0 t]
proc bit_at {column row} {
    global pairs centre15 centre16
    if {$column == 15} {return [lindex $centre15 $row]}
    if {$column == 16} {return [lindex $centre16 $row]}
    return [lindex $pairs [expr {min($column, 31 - $column)}]]
}

# Bottom-plate lines on metal2 under each column, one a bit, 0.35 um apart. In the centre columns
# the longest lines take the middle, furthest from the top-plate lines in the column gaps, since
# each line picks up a little top-plate fringe in every row gap it crosses.
proc lane_x {column bit} {
    set x [column_x $column]
    if {$column == 15} {return [expr {$x - 0.875 + 0.35 * [lsearch {5 3 1 0 2 4} $bit]}]}
    if {$column == 16} {return [expr {$x - 0.875 + 0.35 * [lsearch {t 2 4 5 3 1} $bit]}]}
    return $x
}

set bits {9 8 7 6 5 4 3 2 1 0 t}
set bus_y {}
foreach bit $bits {dict set bus_y $bit [expr {-6.2 - 0.8 * [lsearch $bits $bit]}]}
set rail_y [dict create VIN -15.2 VREFP -16.0 VREFN -16.8]

# Units, each plate widened to 1.04 um either side of its MIM so that six lanes and their vias
# fit under the centre columns. Every unit gets the same plate to keep the array uniform.
proc plate {x y} {rect metal3 [expr {$x - 1.04}] [expr {$y - 1.3}] [expr {$x + 1.04}] [expr {$y + 0.94}]}
set lanes {}
for {set column 0} {$column < 32} {incr column} {
    for {set row 0} {$row < 32} {incr row} {
        set bit [bit_at $column $row]
        set x [lane_x $column $bit]
        set y [expr {[row_y $row] - 1.08}]
        place elbtherm_cap_unit [column_x $column] [row_y $row]
        plate [column_x $column] [row_y $row]
        via2 $x $y
        dict set lanes "$column $bit" [list $x $y]
    }
}
foreach {key via} $lanes {
    lassign $key column bit
    lassign $via x y
    vertical metal2 $x [dict get $bus_y $bit] $y
    via2 $x [dict get $bus_y $bit]
}

# dummy ring with its bottom plates joined on metal3 and its top plates on metal4, all on VSS
set ring {}
for {set index -1} {$index <= 32} {incr index} {
    lappend ring [list $index -1] [list $index 32]
    if {$index >= 0 && $index < 32} {lappend ring [list -1 $index] [list 32 $index]}
}
foreach position $ring {
    lassign $position column row
    place elbtherm_cap_unit [column_x $column] [row_y $row]
    plate [column_x $column] [row_y $row]
}
set left [column_x -1]
set right [column_x 32]
set bottom [row_y -1]
set top [row_y 32]
foreach y [list $bottom $top] {
    for {set column -1} {$column < 32} {incr column} {
        rect metal3 [expr {[column_x $column] + 1.0}] [expr {$y - 0.3}] [expr {[column_x [expr {$column + 1}]] - 1.0}] [expr {$y + 0.3}]
    }
}
foreach x [list $left $right] {
    for {set row -1} {$row < 32} {incr row} {
        rect metal3 [expr {$x - 0.3}] [expr {[row_y $row] + 0.9}] [expr {$x + 0.3}] [expr {[row_y [expr {$row + 1}]] - 1.25}]
    }
    foreach row {0 15 31} {via3 $x [expr {[row_y $row] + 1.62}]}
    vertical metal4 $x $bottom $top 0.9
}
set spine_x [expr {([column_x 15] + [column_x 16]) / 2}]
horizontal metal4 $bottom $left $right 0.9
horizontal metal4 $top $left [expr {$spine_x - 0.55}] 0.9
horizontal metal4 $top [expr {$spine_x + 0.55}] $right 0.9

# Top plate: a metal4 line over every row and in every column gap, so each unit sees the same
# top-plate metal around it whatever its bit. The lines stay off the bottom-plate lanes and vias.
set gap_left [expr {[column_x 0] - 1.65}]
set gap_right [expr {[column_x 31] + 1.65}]
for {set row 0} {$row < 32} {incr row} {
    horizontal metal4 [row_y $row] [expr {$gap_left - 0.2}] [expr {$gap_right + 0.2}] 0.4
}
for {set gap 0} {$gap <= 32} {incr gap} {
    vertical metal4 [expr {[column_x $gap] - 1.65}] [row_y 0] [row_y 31] 0.4
}

# top-plate switch above the array, on the spine that leaves through the top dummy row
set stack_y 118.0
set top_switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1.0 l 0.15 nf 1 guard 0 topc 1 botc 0]
set top_switch_x [expr {$spine_x + 0.22}]
set diffusion_bottom [expr {$stack_y + 0.6}]
place $top_switch $top_switch_x [expr {$diffusion_bottom + 0.5 + 0.155}]
vertical metal4 $spine_x [row_y 31] $stack_y 0.4
via3 $spine_x $stack_y
via2 $spine_x $stack_y
via1 $spine_x $stack_y
vertical metal1 $spine_x $stack_y $diffusion_bottom 0.23
set source_y [expr {$stack_y - 0.7}]
vertical metal1 [expr {$top_switch_x + 0.22}] $source_y $diffusion_bottom 0.23
via1 [expr {$top_switch_x + 0.22}] $source_y
set gate_y [expr {$diffusion_bottom + 1.0 + 0.275}]
via1 $top_switch_x $gate_y

# bottom-plate buses and reference rails under the array
set switch_columns {}
for {set column 0} {$column < 32} {incr column} {
    if {$column == 15 || $column == 16} continue
    lappend switch_columns [expr {[column_x $column] - 0.825}] [expr {[column_x $column] + 0.825}]
}

# Switch groups from the left: bit 9 (four copies of W = 4 for its 16 um), bit 8 (two), bits 7
# to 0 and t, each copy with the VREFP, VREFN and VIN switch side by side.
set sizes {9 {4 4} 8 {4 2} 7 {4 1} 6 {2 1} 5 {1 1} 4 {0.5 1} 3 {0.42 1} 2 {0.42 1} 1 {0.42 1} 0 {0.42 1} t {0.42 1}}
set switch_bottom -21.5
set gate_row [expr {$switch_bottom - 0.275}]
set slot 0
set switches {}
foreach bit $bits {
    lassign [dict get $sizes $bit] width copies
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $width l 0.15 nf 1 guard 0 topc 0 botc 1]
    set kinds [expr {$bit eq "t" ? {VREFN VIN} : {VREFP VREFN VIN}}]
    foreach kind $kinds {
        for {set copy 0} {$copy < $copies} {incr copy} {
            set x [lindex $switch_columns $slot]
            incr slot
            place $cell $x [expr {$switch_bottom + $width / 2.0 - 0.155}]
            set source_x [expr {$x - 0.22}]
            set drain_x [expr {$x + 0.22}]
            set top_edge [expr {$switch_bottom + $width}]
            vertical metal1 $source_x $top_edge [dict get $rail_y $kind] 0.23
            vertical metal1 $drain_x $top_edge [dict get $bus_y $bit] 0.23
            via1 $source_x [dict get $rail_y $kind]
            via2 $source_x [dict get $rail_y $kind]
            via1 $drain_x [dict get $bus_y $bit]
            via2 $drain_x [dict get $bus_y $bit]
            via1 $x $gate_row
            lappend switches $bit $kind $x
        }
    }
}
set switch_right [lindex $switch_columns [expr {$slot - 1}]]

foreach bit $bits {
    set xs {}
    foreach {key via} $lanes {if {[lindex $key 1] eq $bit} {lappend xs [lindex $via 0]}}
    foreach {switch_bit kind x} $switches {if {$switch_bit eq $bit} {lappend xs [expr {$x + 0.22}]}}
    horizontal metal3 [dict get $bus_y $bit] [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.4
}

# drivers: one row of kit cells, each bit's slice under its switches and the sampling chain on
# the left, with pins reached by a via stack and metal2 down or up to metal3 tracks
set row_y -32.0
set north [dict create hold -28.4 term_on -27.7 TOP_ON -27.0 vrefp0 -26.3 vrefn0 -25.6 \
    vrefp1 -24.9 vrefn1 -24.2 vrefp2 -23.5 vrefn2 -22.8 sample_on -22.1]
set south [dict create cross -33.0 dn -33.7 D -34.4 SAMPLE -35.1]

# pin access: contact on the li pin, via1 at via_y, metal2 to a track
proc pin {x y via_y track_y} {
    set bottom [expr {min($y, $via_y)}]
    set top [expr {max($y, $via_y)}]
    rect metal1 [expr {$x - 0.16}] [expr {$bottom - 0.15}] [expr {$x + 0.16}] [expr {$top + 0.13}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $via_y
    vertical metal2 $x $via_y $track_y 0.16
    via2 $x $track_y
}
proc strap {x0 x1 y} {
    rect metal1 [expr {$x0 - 0.16}] [expr {$y - 0.15}] [expr {$x1 + 0.16}] [expr {$y + 0.15}]
    foreach x [list $x0 $x1] {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# pin contact, its via1 on the line at x
proc contact {x y {pin_x ""}} {
    if {$pin_x eq ""} {set pin_x $x}
    rect metal1 [expr {min($x, $pin_x) - 0.16}] [expr {$y - 0.15}] [expr {max($x, $pin_x) + 0.16}] [expr {$y + 0.15}]
    rect mcon [expr {$pin_x - 0.085}] [expr {$y - 0.085}] [expr {$pin_x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

set cell_y $row_y
proc cell {name x} {
    global cell_y
    place sky130_fd_sc_hd__$name $x $cell_y
}

# sampling chain: SAMPLE through three delays to the driver on its own supply, three more from
# sample_on and an or to hold
set x -34.0
set row_left [expr {$x - 0.5}]
cell tapvpwrvgnd_1 $x
set x [expr {$x + 0.46}]
cell buf_1 $x
pin [expr {$x + 0.23}] [expr {$row_y + 1.19}] [expr {$row_y + 1.19}] [dict get $south D]
set sample_top_x [expr {$x + 0.23}]
pin [expr {$x + 1.14}] [expr {$row_y + 1.87}] [expr {$row_y + 1.87}] [dict get $north TOP_ON]
set top_on_left [expr {$x + 1.14}]
set x [expr {$x + 1.38}]
set sample_left [expr {$x + 0.235}]
pin $sample_left [expr {$row_y + 1.19}] [expr {$row_y + 1.19}] [dict get $south SAMPLE]
foreach stage {0 1 2 3 4 5} {
    cell clkdlybuf4s50_1 $x
    set output [expr {$x + 3.465}]
    set x [expr {$x + 3.68}]
    if {$stage == 2} {
        set sample_late_x $output
        cell tapvpwrvgnd_1 $x
        set x [expr {$x + 0.46}]
        set sample_on_left [expr {$x + 0.235}]
        pin $sample_on_left [expr {$row_y + 1.19}] [expr {$row_y + 1.19}] [dict get $north sample_on]
        continue
    }
    strap $output [expr {$x + ($stage == 5 ? 0.26 : 0.235)}] [expr {$row_y + 1.16}]
}
cell or2_2 $x
pin [expr {$x + 1.155}] [expr {$row_y + 1.19}] [expr {$row_y + 1.19}] [dict get $south SAMPLE]
horizontal metal3 [dict get $south SAMPLE] $sample_left [expr {$x + 1.155}]
pin [expr {$x + 2.075}] [expr {$row_y + 1.87}] [expr {$row_y + 1.87}] [dict get $north hold]
set hold_left [expr {$x + 2.075}]
set x [expr {$x + 2.3}]
cell inv_1 $x
pin [expr {$x + 0.445}] [expr {$row_y + 1.19}] [expr {$row_y + 1.19}] [dict get $north hold]
pin [expr {$x + 0.905}] [expr {$row_y + 1.53}] [expr {$row_y + 1.53}] [dict get $north term_on]
set term_on_left [expr {$x + 0.905}]
set x [expr {$x + 1.38}]
cell tapvpwrvgnd_1 $x
set x [expr {$x + 0.46}]

# Sampling driver on sample_supply, in a well of its own that also holds the 32/8 pmos capacitor,
# turned upright, clear of the row's well. The two 0.42/8 pmos that feed it from VDD sit in a well
# joined to the row's.
set ground_x [expr {$row_left + 0.3}]
set driver_x [expr {$sample_late_x - 0.23}]
set driver_y [expr {$row_y + 6.5}]
# the feed and the capacitor stand off the cells below them by the psdm spacing
set feed_y [expr {$row_y + 4.0}]
set supply_x [expr {$driver_x + 6.6}]
set filter_x [expr {$supply_x - 5.0}]
set filter_y [expr {$driver_y + 3.3 + 16.905}]
set feed [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 8 nf 1 guard 0 topc 1 botc 0]
set filter [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 8 l 8 nf 4 guard 0 topc 1 botc 0]

# driver and its tap
place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$driver_x - 0.46}] $driver_y
place sky130_fd_sc_hd__buf_2 $driver_x $driver_y
rect metal1 [expr {$ground_x - 0.16}] [expr {$driver_y - 0.24}] [expr {$driver_x + 1.84}] [expr {$driver_y + 0.24}]
rect metal1 [expr {$driver_x - 0.46}] [expr {$driver_y + 2.48}] [expr {$supply_x + 0.2}] [expr {$driver_y + 2.96}]
contact $sample_late_x [expr {$row_y + 1.19}]
contact $sample_late_x [expr {$driver_y + 1.19}] [expr {$driver_x + 0.23}]
vertical metal2 $sample_late_x [expr {$row_y + 1.19}] [expr {$driver_y + 1.19}] 0.16
contact $sample_on_left [expr {$driver_y + 1.87}] [expr {$driver_x + 1.145}]

# capacitor: gates down the left side to VSS, strips and the well tap on the right to sample_supply
place $filter $filter_x $filter_y 270
rect metal1 [expr {$filter_x - 4.255}] [expr {$filter_y - 16.415}] [expr {$filter_x - 4.025}] [expr {$filter_y + 16.415}]
horizontal metal1 $filter_y [expr {$ground_x - 0.16}] [expr {$filter_x - 4.1}] 0.3
foreach strip {-16.58 -8.29 0 8.29 16.58} {
    horizontal metal1 [expr {$filter_y + $strip}] [expr {$filter_x + 4.0}] $supply_x 0.23
}
rect nsubdiff [expr {$supply_x - 0.25}] [expr {$filter_y - 16.7}] [expr {$supply_x + 0.25}] [expr {$filter_y + 16.7}]
rect locali [expr {$supply_x - 0.085}] [expr {$filter_y - 16.53}] [expr {$supply_x + 0.085}] [expr {$filter_y + 16.53}]
rect nsubdiffcont [expr {$supply_x - 0.085}] [expr {$filter_y - 16.45}] [expr {$supply_x + 0.085}] [expr {$filter_y + 16.45}]
rect mcon [expr {$supply_x - 0.085}] [expr {$filter_y - 16.45}] [expr {$supply_x + 0.085}] [expr {$filter_y + 16.45}]
rect nwell [expr {$filter_x - 4.32}] [expr {$driver_y + 1.305}] [expr {$supply_x + 0.45}] [expr {$filter_y + 16.905}]

# series feed from VDD, the drain is taken right before it rises, to clear the end of the gate bar
set feed_right [expr {$supply_x - 4.8}]
set feed_left [expr {$feed_right - 9.2}]
place $feed $feed_left $feed_y
place $feed $feed_right $feed_y
rect metal1 [expr {$feed_left - 4.26}] [expr {$row_y + 2.72}] [expr {$feed_left - 4.03}] [expr {$feed_y - 0.38}]
rect metal1 [expr {$feed_left + 4.03}] [expr {$feed_y - 0.39}] [expr {$feed_right - 4.03}] [expr {$feed_y + 0.03}]
rect metal1 [expr {$feed_right + 4.03}] [expr {$feed_y - 0.39}] [expr {$supply_x + 0.2}] [expr {$feed_y + 0.03}]
rect metal1 [expr {$supply_x - 0.2}] [expr {$feed_y - 0.39}] [expr {$supply_x + 0.2}] [expr {$filter_y + 16.6}]
rect metal1 [expr {$ground_x - 0.16}] [expr {$feed_y + 0.235}] [expr {$feed_right + 3.98}] [expr {$feed_y + 0.465}]
rect nwell [expr {$feed_left - 4.47}] [expr {$row_y + 2.8}] [expr {$feed_right + 4.47}] [expr {$feed_y + 0.53}]

# VSS up the left edge to the driver, the feed gates and the capacitor gates
vertical metal2 $ground_x $row_y $filter_y 0.3
foreach y [list $row_y [expr {$feed_y + 0.35}] $driver_y $filter_y] {via1 $ground_x $y}

# Each bit's two gate tracks come from one of three pairs. A slice moves right until none of its
# rising metal2 lines meets a gate line that comes down past that line's track.
set gates {}
foreach {bit kind gate} $switches {
    if {$kind eq "VIN"} continue
    set pair [expr {[lsearch {9 8 7 6 5 4 3 2 1 0} $bit] % 3}]
    set track [string tolower $kind]$pair
    if {$bit eq "t"} {set track term_on}
    lappend gates $gate [dict get $north $track]
}
proc crowded {x pair} {
    global gates north
    set vrefp [dict get $north vrefp$pair]
    set vrefn [dict get $north vrefn$pair]
    foreach {offset track} [list 2.075 $vrefp 2.995 $vrefn 3.915 $vrefn 4.835 $vrefp] {
        foreach {gate gate_track} $gates {
            if {abs($gate - $x - $offset) < 0.43 && $gate_track < $track + 0.45} {return 1}
        }
    }
    return 0
}

# one slice a bit: inverter, the VREFP driver, the VREFN driver, each nor3 fed back the other's
# output so that a reference switch closes only once the other has opened
set hold_x {}
set slice_x $x
set index 0
foreach bit {9 8 7 6 5 4 3 2 1 0} {
    set xs {}
    foreach {switch_bit kind x} $switches {if {$switch_bit eq $bit} {lappend xs $x}}
    # slices stay on the 0.46 um site grid, since a narrower gap between cells breaks the implant spacing
    set x [expr {max($slice_x, [tcl::mathfunc::min {*}$xs] - 1.285)}]
    set x [expr {$slice_x + 0.46 * ceil(($x - $slice_x) / 0.46 - 1e-6)}]
    while {[crowded $x [expr {$index % 3}]]} {set x [expr {$x + 0.46}]}
    cell tapvpwrvgnd_1 $x
    set x [expr {$x + 0.46}]
    set slice_x [expr {$x + 5.06}]
    set set_index [expr {$index % 3}]
    incr index
    set vrefp_y [dict get $north vrefp$set_index]
    set vrefn_y [dict get $north vrefn$set_index]
    set pin_y [expr {$row_y + 1.19}]

    cell inv_1 $x
    cell nor3_1 [expr {$x + 1.38}]
    cell nor3_1 [expr {$x + 3.22}]
    pin [expr {$x + 0.445}] $pin_y $pin_y [dict get $south D]
    pin [expr {$x + 0.905}] $pin_y $pin_y [dict get $south dn]
    pin [expr {$x + 1.615}] $pin_y $pin_y [dict get $south cross]
    pin [expr {$x + 1.615}] [expr {$row_y + 2.21}] [expr {$row_y + 1.95}] $vrefp_y
    pin [expr {$x + 2.075}] [expr {$row_y + 1.53}] [expr {$row_y + 1.53}] [dict get $north hold]
    pin [expr {$x + 2.995}] [expr {$row_y + 0.85}] [expr {$row_y + 0.85}] [dict get $south dn]
    pin [expr {$x + 3.455}] $pin_y $pin_y [dict get $south cross]
    pin [expr {$x + 3.455}] [expr {$row_y + 2.21}] [expr {$row_y + 1.95}] $vrefn_y
    pin [expr {$x + 3.915}] [expr {$row_y + 1.53}] [expr {$row_y + 1.53}] [dict get $north hold]
    pin [expr {$x + 4.835}] [expr {$row_y + 0.85}] [expr {$row_y + 0.85}] [dict get $south D]
    lappend hold_x [expr {$x + 3.915}]

    # the other driver's output reaches each C input through a jumper across the row
    foreach {from jumper track} [list 1.615 2.535 $vrefn_y 3.455 4.375 $vrefp_y] {
        horizontal metal3 [dict get $south cross] [expr {$x + $from}] [expr {$x + $jumper}]
        via2 [expr {$x + $jumper}] [dict get $south cross]
        vertical metal2 [expr {$x + $jumper}] [dict get $south cross] $track 0.16
        via2 [expr {$x + $jumper}] $track
    }
    horizontal metal3 [dict get $south dn] [expr {$x + 0.905}] [expr {$x + 2.995}]
    horizontal metal3 [dict get $south D] [expr {$x + 0.445}] [expr {$x + 4.835}]
    port_label D$bit metal3 [expr {$x + 2.6}] [dict get $south D]

    # gates of this bit's switches down to its two tracks
    foreach {kind track from} [list VREFP $vrefp_y 1.615 VREFN $vrefn_y 3.455] {
        set xs [list [expr {$x + $from}] [expr {$x + ($kind eq "VREFP" ? 4.375 : 2.535)}]]
        foreach {switch_bit switch_kind switch_x} $switches {
            if {$switch_bit eq $bit && $switch_kind eq $kind} {
                vertical metal2 $switch_x $gate_row $track 0.16
                via2 $switch_x $track
                lappend xs $switch_x
            }
        }
        horizontal metal3 $track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}
set row_right [expr {$right + 0.6}]

# shared gate tracks: sample_on to every VIN switch, term_on to the termination's VREFN switch
set sample_on_right 0
foreach {bit kind x} $switches {
    if {$kind eq "VIN"} {
        vertical metal2 $x $gate_row [dict get $north sample_on] 0.16
        via2 $x [dict get $north sample_on]
        set sample_on_right [expr {max($sample_on_right, $x)}]
    } elseif {$bit eq "t"} {
        vertical metal2 $x $gate_row [dict get $north term_on] 0.16
        via2 $x [dict get $north term_on]
        set term_on_right $x
    }
}
horizontal metal3 [dict get $north sample_on] $sample_on_left $sample_on_right
horizontal metal3 [dict get $north term_on] $term_on_left $term_on_right
horizontal metal3 [dict get $north hold] $hold_left [tcl::mathfunc::max {*}$hold_x]

# supply rails of the row, its well, and VSS to the dummy ring on the right
foreach y [list 0 2.72] {
    rect metal1 $row_left [expr {$row_y + $y - 0.24}] $row_right [expr {$row_y + $y + 0.24}]
}
rect nwell $row_left [expr {$row_y + 1.305}] $row_right [expr {$row_y + 2.91}]
set vss_x $right
via2 $vss_x [expr {$bottom - 1.08}]
vertical metal2 $vss_x [expr {$bottom - 1.08}] $row_y 0.3
via1 $vss_x $row_y

# substrate taps along the switches and beside the top-plate switch
set tap_y [expr {$switch_bottom - 1.0}]
tap [expr {[lindex $switch_columns 0] - 0.6}] [expr {$vss_x + 0.3}] $tap_y
via1 $vss_x $tap_y
set tap_x [expr {$spine_x - 1.75}]
tap [expr {$tap_x - 0.75}] [expr {$tap_x + 0.65}] 119.0
via1 $tap_x 119.0
via2 $tap_x 119.0
via3 $tap_x 119.0
vertical metal4 $tap_x $top 119.0 0.4

# references: rails across the switches, VREFN and TOP_ON up the right side to the top switch
set vrefn_x [expr {$right + 1.4}]
set top_on_x [expr {$right + 2.2}]
foreach {name y} $rail_y {
    set end [expr {$name eq "VREFN" ? $vrefn_x + 0.2 : $switch_right + 0.5}]
    horizontal metal3 $y [expr {[lindex $switch_columns 0] - 0.5}] $end 0.5
    port_label $name metal3 [expr {[lindex $switch_columns 0] - 0.3}] $y
}
via2 $vrefn_x [dict get $rail_y VREFN]
vertical metal2 $vrefn_x [dict get $rail_y VREFN] $source_y 0.3
horizontal metal2 $source_y [expr {$top_switch_x + 0.22}] $vrefn_x 0.3
horizontal metal3 [dict get $north TOP_ON] $top_on_left [expr {$top_on_x + 0.2}]
via2 $top_on_x [dict get $north TOP_ON]
vertical metal2 $top_on_x [dict get $north TOP_ON] $gate_y 0.3
horizontal metal2 $gate_y $top_switch_x $top_on_x 0.3

# ports
port_label TOP metal4 $spine_x [expr {$top + 1.5}]
port_label TOP_ON metal2 $top_on_x 0
port_label SAMPLE metal3 $sample_left [dict get $south SAMPLE]
horizontal metal3 [dict get $south D] [expr {$sample_top_x - 0.4}] [expr {$sample_top_x + 0.4}]
port_label SAMPLE_TOP metal3 $sample_top_x [dict get $south D]
port_label VDD metal1 [expr {$row_left + 0.3}] [expr {$row_y + 2.72}]
port_label VSS metal1 [expr {$row_left + 0.3}] $row_y

select top cell
lassign [box values] x0 y0 x1 y1
puts "size [expr {($x1 - $x0) / 200.0}] um x [expr {($y1 - $y0) / 200.0}] um"
# save this cell and its generated devices, never the shared unit or the kit's cells
set devices [lsearch -all -inline [cellname list allcells] sky130_fd_pr__*]
writeall force elbtherm_dac {*}$devices
quit -noprompt
