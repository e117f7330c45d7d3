# start from an empty cell, because load would read a copy left in the folder by an earlier run
file delete -force elbtherm_cap_unit.mag
units internal
snap internal
drc off
load elbtherm_cap_unit
cellname delete "(UNNAMED)"

proc rect {layer x0 y0 x1 y1} {
    box values [expr {round($x0 * 200)}] [expr {round($y0 * 200)}] [expr {round($x1 * 200)}] [expr {round($y1 * 200)}]
    paint $layer
}

# 1.6 um MIM square centred on the origin, the same size as the schematic's cap_mim_m3_1 unit
rect metal3 -0.94 -1.3 0.94 0.94
rect mimcap -0.8 -0.8 0.8 0.8
rect metal4 -0.45 -0.45 0.45 0.45
rect mimcc -0.4 -0.4 0.4 0.4

# The bottom plate reaches 0.5 um below the MIM, so the level above can drop a via2 there
# (y -1.2 to -0.92) onto its own metal2 line. Another MIM must stay 1.34 um off this metal3.
set index 0
foreach {name layer x y} {top metal4 0 0 bottom metal3 0 -1.1} {
    box values [expr {round($x * 200) - 10}] [expr {round($y * 200) - 10}] [expr {round($x * 200) + 10}] [expr {round($y * 200) + 10}]
    label $name c $layer
    port make [incr index]
}
writeall force elbtherm_cap_unit
quit -noprompt
