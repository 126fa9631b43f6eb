# tail: the preamplifier's PMOS tail mirror, 1:N (reference in the middle,
# diode connected), one dummy at each row end, in its own n-tap ring.
# Ports IREF (reference drain and gates), ITAIL S B (B: the n-well).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 1.6   ;# as pair_in: 0.42 um of field between actives
tile::new_cell tail
set row [tile::mirror pfet_unit $tail_nref $tail_nout $tail_ndummy $pitch]
set ring [tile::ring_row ntap tail $row 0.6]
set xl [expr {[dict get $row x0] + 0.1}]
set bus [dict get $row bus]
tile::port IREF  1 metal2 $xl [dict get $bus G]
tile::port ITAIL 2 metal2 $xl [dict get $bus D]
tile::port S     3 metal2 $xl [dict get $bus S]
tile::port B     4 metal1 [expr {[lindex $ring 0] - 0.13}] [dict get $bus S]
save tail
