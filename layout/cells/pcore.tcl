# pcore: the bias cell's PMOS mirror, M3 (to X), M4 (diode, GP) and M5 (to
# IOUT), common-centroid (3 4 5 5 4 3), one dummy a row end, in its own
# n-tap ring. Ports S X IOUT GP B (B: the n-well).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 3.1   ;# 2.68 um actives, 0.42 um of field between them
tile::new_cell pcore
set lv [tile::bus_levels 3 1]
lassign [dict get $lv below] ys yx yo
set yg [lindex [dict get $lv above] 0]
set buses [dict create S $ys X $yx IOUT $yo GP $yg]
set conn [dict create M3 {s S d X g GP} M4 {s S d GP g GP} M5 {s S d IOUT g GP}]
set half {}
for {set k 0} {$k < $bias_core_m / 2} {incr k} { lappend half M3 M4 M5 }
set slots [concat [tile::dummies DL 1] $half [lreverse $half] [tile::dummies DR 1]]
set row [tile::fet_row pfet_l2 $slots $pitch $buses $conn]
set ring [tile::ring_row ntap pcore $row 0.6]
set xl [expr {[dict get $row x0] + 0.1}]
tile::port S    1 metal2 $xl $ys
tile::port X    2 metal2 $xl $yx
tile::port IOUT 3 metal2 $xl $yo
tile::port GP   4 metal2 $xl $yg
tile::port B    5 metal1 [expr {[lindex $ring 0] - 0.13}] $ys
save pcore
