# su_long: the start-up's weak sensing PMOS MIP, one long finger fed from GP
# (so that its leakage in operation stays in the core's own branch and is
# small), gate on X, drain EN1, in its own n-tap ring. Ports S G D B.
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

tile::new_cell su_long
tile::place pfet_long mip 0 0
set ring [tile::guard_ring ntap su_long 0.6]
tile::port S 1 metal1 0.15 -0.4
tile::port G 2 metal1 5.34 1.15
tile::port D 3 metal1 10.53 -0.4
tile::port B 4 metal1 [expr {[lindex $ring 0] - 0.13}] 0.0
save su_long
