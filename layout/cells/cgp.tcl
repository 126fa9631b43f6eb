# cgp: the bias cell's capacitor from GP to VSS, bias_cgp_m fingers of
# nfet_l2 with their gates on G and sources and drains on B, one dummy a
# row end, in its own p-tap ring tied to the B bus. Ports G B (B: VSS).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 3.1   ;# 2.68 um actives, 0.42 um of field between them
tile::new_cell cgp
set lv [tile::bus_levels 1 1]
set yb [lindex [dict get $lv below] 0]
set yg [lindex [dict get $lv above] 0]
set buses [dict create B $yb G $yg]
set conn [dict create C {s B d B g G}]
set slots [concat [tile::dummies DL 1] [lrepeat $bias_cgp_m C] [tile::dummies DR 1]]
set row [tile::fet_row nfet_l2 $slots $pitch $buses $conn]
set ring [tile::ring_row ptap cgp $row 0.6]
tile::ring_tie ring_vss $ring [dict get $row x0] $yb
set xl [expr {[dict get $row x0] + 0.1}]
tile::port G 1 metal2 $xl $yg
tile::port B 2 metal2 $xl $yb
save cgp
