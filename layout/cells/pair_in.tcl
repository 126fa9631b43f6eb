# pair_in: the preamplifier's PMOS input pair, common-centroid, one dummy at
# each row end, in its own n-tap ring. Ports D1 D2 G1 G2 S B (B: the n-well).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 1.6   ;# finger pitch: 0.42 um of field between actives, room for via pads
tile::new_cell pair_in
set row [tile::cc_pair pfet_unit $pair_in_nf $pair_in_ndummy $pitch]
set ring [tile::ring_row ntap pair_in $row 0.6]
set xl [expr {[dict get $row x0] + 0.1}]
set bus [dict get $row bus]
tile::port D1 1 metal2 $xl [dict get $bus D1]
tile::port D2 2 metal2 $xl [dict get $bus D2]
tile::port G1 3 metal2 $xl [dict get $bus G1]
tile::port G2 4 metal2 $xl [dict get $bus G2]
tile::port S  5 metal2 $xl [dict get $bus S]
tile::port B  6 metal1 [expr {[lindex $ring 0] - 0.13}] [dict get $bus S]
save pair_in
