# su_long: the start-up's weak pull-up PMOS MIP, plong_nser long fingers in
# series from S (on VDDD) to D (EN1), gates joined on X, in its own
# n-tap ring. Ports S G D B (B: the n-well).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

# 0.32 um of field between the fingers' actives (Act.b wants 0.21); each
# drain meets the next source on a Metal1 bar under the strips, so that
# every finger stays one leaf
set pitch 11.0
set s_x 0.15; set d_x 10.53; set g_x 5.34   ;# strip and gate contact centres
set strip_bot -0.5; set gate_top 1.25; set hw 0.08
tile::new_cell su_long
# the series fingers are one device split in length, not a matched array,
# so they sit in one helper cell: the layout rule check takes a unit placed
# twice in a cell for a matched row that needs end dummies
tile::new_cell su_long__stack
for {set k 0} {$k < $plong_nser} {incr k} {
    set x [expr {$k * $pitch}]
    tile::place pfet_long "mip$k" $x 0
    if {$k > 0} {
        tile::rect metal1 [expr {$x - $pitch + $d_x - $hw}] $strip_bot [expr {$x + $s_x + $hw}] \
            [expr {$strip_bot + 2 * $hw}]
    }
}
set xn [expr {($plong_nser - 1) * $pitch}]
# one gate bar over the tops of the gate contacts' Metal1
tile::rect metal1 [expr {$g_x - $hw}] [expr {$gate_top - 2 * $hw}] [expr {$xn + $g_x + $hw}] $gate_top
save su_long__stack
tile::return_to su_long
tile::place su_long__stack mip 0 0
set ring [tile::guard_ring ntap su_long 0.6]
tile::port S 1 metal1 $s_x -0.4
tile::port G 2 metal1 $g_x 1.15
tile::port D 3 metal1 [expr {$xn + $d_x}] -0.4
tile::port B 4 metal1 [expr {[lindex $ring 0] - 0.13}] 0.0
save su_long
