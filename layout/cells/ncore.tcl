# ncore: the bias cell's NMOS diode M1 (drain and gate on X, source on A,
# Q1's collector), one dummy a row end, in its own p-tap ring.
# Ports X A B (B: the ring, VSS).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 3.1   ;# 2.68 um actives, 0.42 um of field between them
tile::new_cell ncore
set lv [tile::bus_levels 1 1]
set ya [lindex [dict get $lv below] 0]
set yx [lindex [dict get $lv above] 0]
set buses [dict create A $ya X $yx]
set conn [dict create M1 {s A d X g X}]
set slots [concat [tile::dummies DL 1] [lrepeat $bias_core_m M1] [tile::dummies DR 1]]
set row [tile::fet_row nfet_l2 $slots $pitch $buses $conn]
set ring [tile::ring_row ptap ncore $row 0.6]
set xl [expr {[dict get $row x0] + 0.1}]
tile::port X 1 metal2 $xl $yx
tile::port A 2 metal2 $xl $ya
tile::port B 3 metal1 [expr {[lindex $ring 0] - 0.13}] $ya
save ncore
