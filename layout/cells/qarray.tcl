# qarray: the bias cell's delta-VBE npn13G2s in one row, each in its own p-tap
# ring (npn1, rings joined): Q1 in the middle, diode on A, emitter on VSS; N/2
# of Q2 each side (bases A, collectors C2, emitters E2); a dummy a row end on VSS.
# Ports A C2 (Metal3) E2 (Metal2) VSS (Metal1, the last ring). Reads build/mag/npn1.mag.

tile::new_cell qarray
lassign [tile::cell_bbox npn1] bx0 by0 bx1 by1
# 1 um between the rings' taps: their pSD, grown past the taps, must stay
# 0.31 um apart (pSD.b); 0.5 um was too little
set pitch [expr {$bx1 - $bx0 + 1.0}]
set row [tile::unit_row npn1 [expr {$bias_n + 1}] [expr {$qarray_ndummy / 2}] $pitch]
lassign [tile::port_xy npn1 C] cx cy
lassign [tile::port_xy npn1 B] - byb
lassign [tile::port_xy npn1 E] ex ey
set units [dict get $row units]
set q1x [lindex $units [expr {$bias_n / 2}]]
set xring [expr {$bx1 - 0.2}]         ;# middle of a ring's right Metal1 band
set yc2 [expr {$by1 + 0.5}]           ;# C2's Metal3 line above the row
set ya [expr {$by0 - 0.5}]            ;# A's Metal3 line below it
# E2's Metal2 line runs inside the rings' tops, 0.5 um above the collector
# jogs, so that it passes over Q1 and the first dummy without touching
# their emitters
set ye2 [expr {$by1 - 0.47}]
foreach x $units {
    # collector pad and base bar each up a Via1, a Metal2 jog and a Via2 to
    # Metal3, left of the emitter's Metal2
    set xj [expr {$x + $cx - 0.6}]
    tile::via12 "c$x" $xj $cy
    tile::rect metal2 [expr {$xj - 0.1}] [expr {$cy - 0.645}] [expr {$xj + 0.1}] [expr {$cy + 0.145}]
    tile::place via_m2m3 "c2$x" $xj [expr {$cy - 0.5}]
    tile::via12 "b$x" $xj $byb
    tile::rect metal2 [expr {$xj - 0.1}] [expr {$byb - 0.645}] [expr {$xj + 0.1}] [expr {$byb + 0.145}]
    tile::place via_m2m3 "b2$x" $xj [expr {$byb - 0.5}]
    if {$x == $q1x} {
        # Q1: collector and base down to A; emitter out on Metal2 to its ring
        tile::rect metal3 [expr {$xj - 0.1}] [expr {$ya - 0.1}] [expr {$xj + 0.1}] [expr {$cy - 0.355}]
        tile::rect metal2 [expr {$x + $ex}] [expr {$ey - 0.15}] [expr {$x + $xring + 0.145}] [expr {$ey + 0.15}]
        tile::via12 "e$x" [expr {$x + $xring}] $ey
    } else {
        # Q2: collector up to C2, base down to A, emitter up to E2
        tile::rect metal3 [expr {$xj - 0.1}] [expr {$cy - 0.645}] [expr {$xj + 0.1}] [expr {$yc2 + 0.1}]
        tile::rect metal3 [expr {$xj - 0.1}] [expr {$ya - 0.1}] [expr {$xj + 0.1}] [expr {$byb - 0.355}]
        tile::rect metal2 [expr {$x + $ex - 0.15}] $ey [expr {$x + $ex + 0.15}] [expr {$ye2 + 0.15}]
    }
}
# dummies: collector pad and base bar strapped on Metal1 to their own ring,
# emitter out on Metal2 to it, on the row's outer side
set dums [dict get $row dummies]
foreach x $dums {
    tile::rect metal1 [expr {$x + $cx - 0.3}] $cy [expr {$x + $cx + 0.3}] [expr {$by1 - 0.2}]
    tile::rect metal1 [expr {$x + $cx - 0.3}] [expr {$by0 + 0.2}] [expr {$x + $cx + 0.3}] $byb
    if {$x == [lindex $dums 0]} {
        set xv [expr {$x + $bx0 + 0.2}]
        tile::rect metal2 [expr {$xv - 0.145}] [expr {$ey - 0.15}] [expr {$x + $ex}] [expr {$ey + 0.15}]
    } else {
        set xv [expr {$x + $xring}]
        tile::rect metal2 [expr {$x + $ex}] [expr {$ey - 0.15}] [expr {$xv + 0.145}] [expr {$ey + 0.15}]
    }
    tile::via12 "e$x" $xv $ey
}
# each ring joins the next on Metal1 across the gap: Q1's emitter and the
# dummies reach VSS through metal, not only through the substrate (LVS)
set xs [lsort -real [concat $units $dums]]
foreach x [lrange $xs 0 end-1] {
    tile::rect metal1 [expr {$x + $xring}] [expr {$ey - 0.13}] [expr {$x + $pitch + $bx0 + 0.2}] [expr {$ey + 0.13}]
}
set xl [expr {$bx0 - 1.0}]
set xq2 [expr {[lindex $units end] + $cx - 0.6}]   ;# the last Q2's jog
# C2 above, E2 inside the top, A below, all out to the left; the ports are
# staggered (C2, E2, A from the left) so that a parent can drop from each
# straight down on Metal3 without crossing A's line
tile::rect metal3 $xl [expr {$yc2 - 0.1}] [expr {$xq2 + 0.1}] [expr {$yc2 + 0.1}]
tile::rect metal2 [expr {$xl + 0.5}] [expr {$ye2 - 0.15}] [expr {[lindex $units end] + $ex + 0.15}] \
    [expr {$ye2 + 0.15}]
tile::rect metal3 [expr {$xl + 1.2}] [expr {$ya - 0.1}] [expr {$xq2 + 0.1}] [expr {$ya + 0.1}]
tile::port A   1 metal3 [expr {$xl + 1.4}] $ya
tile::port C2  2 metal3 [expr {$xl + 0.2}] $yc2
tile::port E2  3 metal2 [expr {$xl + 0.7}] $ye2
# VSS on the last dummy's ring, away from the emitter's via, where a parent
# drops from it clear of A's line
tile::port VSS 4 metal1 [expr {[lindex $dums end] + $xring}] [expr {$ey + 1.5}]
save qarray
