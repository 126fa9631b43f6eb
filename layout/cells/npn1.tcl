# npn1: one npn13G2 leaf (single emitter) in its own p-tap guard ring.
# Ports C B E (E on Metal2, C and B on Metal1) SUB (the ring).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

# 0.16 um from the leaf's outline puts the ring's pSD (grown 0.2 um inward)
# on the leaf's nSD:block edge, and the hole it leaves is the TRANS area.
set gap 0.16
tile::new_cell npn1
tile::place npn13g2 q1 0 0
set ring [tile::guard_ring ptap npn1 $gap]
tile::port C 1 metal1 0.0 2.5
tile::port B 2 metal1 2.0 -1.14
tile::port E 3 metal2 0.6 0.0
tile::port SUB 4 metal1 [expr {[lindex $ring 0] - 0.13}] 0.0
save npn1
