# osc_p2: the oscillator's PMOS of L 2 um in one row, common-centroid about
# its middle: the charge leg MPC (to CS) and the threshold leg MPT (to VTH),
# each comparator's tail K (TK1, TK2) and second-stage load SL (N31, N32),
# all on the bias cell's gate GP, and the comparators' input pairs A1 B1
# (VTH, VC1) and A2 B2 (VTH, VC2); one dummy a row end, in its own n-tap
# ring tied to the VDDD bus. Ports VDDD GP CS VTH TK1 TK2 N31 N32 VC1 VC2
# N11 N21 N12 N22. Run by build.tcl inside Magic after tile.tcl and
# build/params.tcl.

set pitch 3.1   ;# 2.68 um actives, 0.42 um of field between them
# fingers of each device: the sizing's m, half of them a side of the middle
set fingers [list SL1 $osc_load_m SL2 $osc_load_m K1 $osc_tail_m K2 $osc_tail_m \
    MPC $osc_charge_m MPT $osc_thresh_m A1 $osc_pair_m B1 $osc_pair_m A2 $osc_pair_m B2 $osc_pair_m]
tile::new_cell osc_p2
set lv [tile::bus_levels 10 4]
lassign [dict get $lv below] yv yt1 yt2 ycs y31 y32 y11 y21 y12 y22
lassign [dict get $lv above] ygp yth yc1 yc2
set buses [dict create VDDD $yv TK1 $yt1 TK2 $yt2 CS $ycs N31 $y31 N32 $y32 \
    N11 $y11 N21 $y21 N12 $y12 N22 $y22 GP $ygp VTH $yth VC1 $yc1 VC2 $yc2]
# MPT's drain runs up to VTH, the pairs' gate bus
set conn [dict create \
    MPC {s VDDD d CS g GP}   MPT {s VDDD d VTH g GP} \
    K1  {s VDDD d TK1 g GP}  K2  {s VDDD d TK2 g GP} \
    SL1 {s VDDD d N31 g GP}  SL2 {s VDDD d N32 g GP} \
    A1  {s TK1 d N11 g VTH}  B1  {s TK1 d N21 g VC1} \
    A2  {s TK2 d N12 g VTH}  B2  {s TK2 d N22 g VC2}]
set half {}
foreach {dev m} $fingers {
    if {$m % 2} { error "osc_p2: $dev has $m fingers, not an even count (common centroid)" }
    lappend half {*}[lrepeat [expr {$m / 2}] $dev]
}
set slots [concat [tile::dummies DL 1] $half [lreverse $half] [tile::dummies DR 1]]
set row [tile::fet_row pfet_l2 $slots $pitch $buses $conn]
set ring [tile::ring_row ntap osc_p2 $row 0.6]
tile::ring_tie ring_vddd $ring [dict get $row x0] $yv
set xl [expr {[dict get $row x0] + 0.1}]
set k 0
foreach {net y} [list VDDD $yv GP $ygp CS $ycs VTH $yth TK1 $yt1 TK2 $yt2 N31 $y31 N32 $y32 \
                     VC1 $yc1 VC2 $yc2 N11 $y11 N21 $y21 N12 $y12 N22 $y22] {
    tile::port $net [incr k] metal2 $xl $y
}
save osc_p2
