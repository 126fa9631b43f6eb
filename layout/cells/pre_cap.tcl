# pre_cap: one of the preamplifier's output capacitors, cap_cmim units with
# a ring of shorted dummies, in its own p-tap ring, drawn as ctime.
# Ports CT (top plates, TopMetal2) CB (bottom plates, Metal5) SUB (the ring).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 7.0   ;# 5 um units, 2 um gaps: TopMetal1 space (TM1.b) 1.64 um
tile::new_cell pre_cap
set arr [tile::mim_array cmim_unit $pre_cap_cols $pre_cap_rows $pitch 5.0]
set ring [tile::guard_ring ptap pre_cap 1.0]
tile::port CT 1 metal7 {*}[dict get $arr ct]
tile::port CB 2 metal5 {*}[dict get $arr cb]
tile::port SUB 3 metal1 [expr {[lindex $ring 0] - 0.13}] 2.5
save pre_cap
