# cgp: the bias cell's capacitor from GP to VSS, cap_cmim units with a ring
# of shorted dummies (tile::mim_array, as ctime), in its own p-tap ring; the
# top plates come down to Metal3 by a via stack above the strap's end, the
# bottom plates go to the ring by a Metal5 strap and a via stack, as the
# oscillator wires ctime. Ports G (Metal3, top plates) B (the ring, VSS).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 7.0   ;# 5 um units, 2 um gaps: TopMetal1 space (TM1.b) 1.64 um
set ct_dy 0.7   ;# the via stack above CT: its TopMetal1 pad 1.64 um from the dummies' (TM1.b)
tile::new_cell cgp
set arr [tile::mim_array cmim_unit $cgp_cols $cgp_rows $pitch 5.0]
set ring [tile::guard_ring ptap cgp 1.0]
lassign [dict get $arr ct] ctx cty
tile::via_stack cgp_ct $ctx [expr {$cty + $ct_dy}] metal7 metal3
# the stack's Metal3 pad alone is under Metal3's least area (M3.d, 0.144 um2)
tile::rect metal3 [expr {$ctx - 0.2}] [expr {$cty + $ct_dy - 0.2}] [expr {$ctx + 0.2}] [expr {$cty + $ct_dy + 0.2}]
# bottom plates: a Metal5 strap from the lower-left dummy's plate out over
# the ring's left band, a via stack down to it there
set sx [expr {[lindex $ring 0] - 0.13}]; set sy 2.5
set ys [expr {$sy + 1.3}]
tile::rect metal5 [expr {$sx - 0.2}] [expr {$ys - 0.3}] 0.0 [expr {$ys + 0.3}]
tile::via_stack cgp_cb $sx $ys metal5 metal1
tile::port G 1 metal3 $ctx [expr {$cty + $ct_dy}]
tile::port B 2 metal1 $sx $sy
save cgp
