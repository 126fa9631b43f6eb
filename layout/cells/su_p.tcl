# su_p: PMOS part of the bias cell's start-up: the inverter's pull-up MIP2
# (EN1 to EN2) and the start-up switch MS (EN2 pulls X up), one dummy a
# row end, in its own n-tap ring. Ports S X EN1 EN2 B (B: the n-well).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 1.6
tile::new_cell su_p
set lv [tile::bus_levels 2 2]
lassign [dict get $lv below] ys yx
lassign [dict get $lv above] ye1 ye2
set buses [dict create S $ys X $yx EN1 $ye1 EN2 $ye2]
set conn [dict create I2 {s S d EN2 g EN1} MS {s S d X g EN2}]
set row [tile::fet_row pfet_unit {DL I2 MS DR} $pitch $buses $conn]
set ring [tile::ring_row ntap su_p $row 0.6]
set xl [expr {[dict get $row x0] + 0.1}]
tile::port S   1 metal2 $xl $ys
tile::port X   2 metal2 $xl $yx
tile::port EN1 3 metal2 $xl $ye1
tile::port EN2 4 metal2 $xl $ye2
tile::port B   5 metal1 [expr {[lindex $ring 0] - 0.13}] $ys
save su_p
