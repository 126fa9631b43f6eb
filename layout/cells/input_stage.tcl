# input_stage: the preamplifier's PMOS input stage, the input pair beside its
# tail mirror, each in its own n-tap ring, the two in an n-tap ring of the
# stage (nested rings, review R8). Ports D1 D2 G1 G2 IREF VDDA NW.
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl; reads
# build/mag/pair_in.mag and build/mag/tail.mag.

tile::new_cell input_stage
tile::place pair_in pair 0 0
set pb [tile::bbox pair]
set xt [expr {[lindex $pb 2] + 2.0}]   ;# 2 um of shared n-well between the two rings
tile::place tail mirror $xt 0
# bus geometry of both cells, as tile::cc_pair and tile::mirror draw it
set lv [tile::bus_levels 3 2]
lassign [dict get $lv below] ys yd1 yd2
lassign [dict get $lv above] yg1 yg2
set pitch 1.6
set bx0 [expr {$pitch * $pair_in_ndummy + 0.15 - 0.2}]
set bx1 [expr {$pitch * ($pair_in_ndummy + 2 * $pair_in_nf - 1) + 1.03 + 0.2}]
set tx0 [expr {$xt + $pitch * $tail_ndummy + 0.15 - 0.2}]
# tail output to the pair's common source, on Metal2 over both rings: out of
# the pair's S bus to the right, down one bus pitch in the gap, into the
# tail's output bus (its D, one level under its S)
set xj [expr {[lindex $pb 2] + 1.0}]
tile::rect metal2 [expr {$bx1 - 0.3}] [expr {$ys - 0.15}] [expr {$xj + 0.15}] [expr {$ys + 0.15}]
tile::rect metal2 [expr {$xj - 0.15}] [expr {$yd1 - 0.15}] [expr {$xj + 0.15}] [expr {$ys + 0.15}]
tile::rect metal2 [expr {$xj - 0.15}] [expr {$yd1 - 0.15}] [expr {$tx0 + 0.3}] [expr {$yd1 + 0.15}]
set ring [tile::guard_ring ntap input_stage 0.6]
set xl [expr {$bx0 + 0.1}]
tile::port D1   1 metal2 $xl $yd1
tile::port D2   2 metal2 $xl $yd2
tile::port G1   3 metal2 $xl $yg1
tile::port G2   4 metal2 $xl $yg2
tile::port IREF 5 metal2 [expr {$tx0 + 0.1}] $yg1
tile::port VDDA 6 metal2 [expr {$tx0 + 0.1}] $ys
tile::port NW   7 metal1 [expr {[lindex $ring 0] - 0.13}] $ys
save input_stage
