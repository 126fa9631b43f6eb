# su_n: NMOS part of the bias cell's start-up: the inverter's pull-down MIN2
# (EN1 to EN2), one dummy a row end, in its own p-tap ring. Ports VSS EN2
# EN1 B (B: the ring).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 1.6
tile::new_cell su_n
set lv [tile::bus_levels 2 1]
lassign [dict get $lv below] yv ye2
lassign [dict get $lv above] ye1
set buses [dict create VSS $yv EN2 $ye2 EN1 $ye1]
set conn [dict create I2 {s VSS d EN2 g EN1}]
set row [tile::fet_row nfet_unit {DL I2 DR} $pitch $buses $conn]
set ring [tile::ring_row ptap su_n $row 0.6]
set xl [expr {[dict get $row x0] + 0.1}]
tile::port VSS 1 metal2 $xl $yv
tile::port EN2 2 metal2 $xl $ye2
tile::port EN1 3 metal2 $xl $ye1
tile::port B   4 metal1 [expr {[lindex $ring 0] - 0.13}] $yv
save su_n
