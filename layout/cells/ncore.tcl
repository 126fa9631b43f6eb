# ncore: the bias cell's NMOS pair, M1 (diode, on Q1) and M2 (on the PTAT
# resistor, drain GP), common-centroid (1 2 2 1), one dummy a row end, in its
# own p-tap ring. Ports Q1 S2 GP X B (B: the ring, VSS).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 3.1
tile::new_cell ncore
set lv [tile::bus_levels 3 1]
lassign [dict get $lv below] yq ys2 ygp
set yx [lindex [dict get $lv above] 0]
set buses [dict create Q1 $yq S2 $ys2 GP $ygp X $yx]
set conn [dict create M1 {s Q1 d X g X} M2 {s S2 d GP g X}]
set half {}
for {set k 0} {$k < $bias_core_m / 2} {incr k} { lappend half M1 M2 }
set slots [concat [tile::dummies DL 1] $half [lreverse $half] [tile::dummies DR 1]]
set row [tile::fet_row nfet_l2 $slots $pitch $buses $conn]
set ring [tile::ring_row ptap ncore $row 0.6]
set xl [expr {[dict get $row x0] + 0.1}]
tile::port Q1 1 metal2 $xl $yq
tile::port S2 2 metal2 $xl $ys2
tile::port GP 3 metal2 $xl $ygp
tile::port X  4 metal2 $xl $yx
tile::port B  5 metal1 [expr {[lindex $ring 0] - 0.13}] $yq
save ncore
