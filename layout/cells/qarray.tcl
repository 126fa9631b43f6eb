# qarray: the bias cell's delta-VBE npn13G2s in one row, Q1 in the middle
# and N/2 of Q2 on each side (common centroid), one dummy at each end, each
# npn in its own p-tap ring (npn1). Every npn is diode connected (collector
# and base joined on Metal3); emitters, dummies and rings on VSS.
# Ports Q1 Q2 (Metal3) VSS (Metal2). Reads build/mag/npn1.mag.

tile::new_cell qarray
lassign [tile::cell_bbox npn1] bx0 by0 bx1 by1
# 1 um between the rings' taps: their pSD, grown past the taps, must stay
# 0.31 um apart (pSD.b); 0.5 um was too little
set pitch [expr {$bx1 - $bx0 + 1.0}]
set row [tile::unit_row npn1 [expr {$bias_n + 1}] [expr {$qarray_ndummy / 2}] $pitch]
lassign [tile::port_xy npn1 C] cx cy
lassign [tile::port_xy npn1 B] - byb
set units [dict get $row units]
set q1x [lindex $units [expr {$bias_n / 2}]]
set yq2 [expr {$by1 + 0.5}]           ;# Q2's Metal3 line above the row
set yq1 [expr {$by0 - 0.5}]           ;# Q1's line below it
foreach x $units {
    # collector pad to base bar on Metal3, left of the emitter's Metal2
    set xj [expr {$x + $cx - 0.6}]
    tile::via12 "c$x" $xj $cy
    tile::rect metal2 [expr {$xj - 0.1}] [expr {$cy - 0.645}] [expr {$xj + 0.1}] [expr {$cy + 0.145}]
    tile::place via_m2m3 "c2$x" $xj [expr {$cy - 0.5}]
    tile::via12 "b$x" $xj $byb
    tile::rect metal2 [expr {$xj - 0.1}] [expr {$byb - 0.645}] [expr {$xj + 0.1}] [expr {$byb + 0.145}]
    tile::place via_m2m3 "b2$x" $xj [expr {$byb - 0.5}]
    if {$x == $q1x} {
        tile::rect metal3 [expr {$xj - 0.1}] [expr {$yq1 - 0.1}] [expr {$xj + 0.1}] [expr {$cy - 0.355}]
    } else {
        tile::rect metal3 [expr {$xj - 0.1}] [expr {$byb - 0.645}] [expr {$xj + 0.1}] [expr {$yq2 + 0.1}]
    }
}
# dummies: collector pad and base bar strapped on Metal1 to their own ring
foreach x [dict get $row dummies] {
    tile::rect metal1 [expr {$x + $cx - 0.3}] $cy [expr {$x + $cx + 0.3}] [expr {$by1 - 0.2}]
    tile::rect metal1 [expr {$x + $cx - 0.3}] [expr {$by0 + 0.2}] [expr {$x + $cx + 0.3}] $byb
}
set xl [expr {$bx0 - 1.0}]
set xr [expr {[lindex $units end] + $cx}]
# Q2 above, Q1 below, both out to the left; the ports are staggered (Q2,
# VSS, Q1 from the left) so that a parent can drop from each straight down
# on Metal3 without crossing Q1's line
tile::rect metal3 $xl [expr {$yq2 - 0.1}] [expr {$xr - 0.5}] [expr {$yq2 + 0.1}]
tile::rect metal3 [expr {$xl + 1.2}] [expr {$yq1 - 0.1}] [expr {$q1x + $cx - 0.5}] [expr {$yq1 + 0.1}]
# every emitter on one Metal2 line through the row, tied to the first ring
tile::rect metal2 $xl -0.15 [expr {[lindex [dict get $row dummies] end] + $bx1 - 0.5}] 0.15
tile::via12 etie [expr {$bx0 + 0.2}] 0.0
tile::port Q1  1 metal3 [expr {$xl + 1.4}] $yq1
tile::port Q2  2 metal3 [expr {$xl + 0.2}] $yq2
tile::port VSS 3 metal2 [expr {$xl + 0.7}] 0.0
save qarray
