# detector: the THz detector FET primitive (D1 | G | S | G | D2, one active,
# one gate, one source strip) in its own p-tap ring. Ports D1 D2 G S B.
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

tile::new_cell detector
tile::place detector_fet core 0 0
set ring [tile::guard_ring ptap detector 0.6]
tile::port D1 1 metal1 0.15 -0.4
tile::port D2 2 metal1 1.17 -0.4
tile::port G  3 metal1 0.66 1.9
tile::port S  4 metal1 0.66 -0.4
tile::port B  5 metal1 [expr {[lindex $ring 0] - 0.13}] 0.5
save detector
