# the string runs from VTH down to VSS in four sections, w2, w1, w0 and r0;
# the VSS end is strapped to the ring
set pitch 1.0   ;# 0.5 um between bodies: Sal.b wants 0.42 across poly
set ylo -0.45; set yhi [expr {$rhigh_long_l + 0.45}]   ;# rhigh_long's head pads
set n [expr {$osc_rth_w2 + $osc_rth_w1 + $osc_rth_w0 + $osc_rth_r0}]
tile::new_cell rth
# the string starts at the top head, so that VTH ends up on the side the
# oscillator's channel is (rstring's head_lo is its first head)
set str [tile::rstring rhigh_long $n 1 $pitch 0.25 $yhi $ylo]
set ring [tile::guard_ring ptap rth 0.6]
lassign $ring rx0 ry0 rx1 ry1

# dummy heads to the ring, one strap down and one up
foreach d [dict get $str dummies] {
    set x [lindex $d 0]
    tile::rect metal1 [expr {$x-0.13}] $ry0 [expr {$x+0.13}] $ylo
    tile::rect metal1 [expr {$x-0.13}] $yhi [expr {$x+0.13}] $ry1
}
lassign [dict get $str ends] evth evss
lassign $evss xs ys
if {$ys > 0} {
    tile::rect metal1 [expr {$xs-0.13}] $ys [expr {$xs+0.13}] $ry1
} else {
    tile::rect metal1 [expr {$xs-0.13}] $ry0 [expr {$xs+0.13}] $ys
}

# taps: junction k joins segment k-1 to segment k (rstring's taps, from 1)
set taps [dict get $str taps]
set t2 [lindex $taps [expr {$osc_rth_w2 - 1}]]
set t1 [lindex $taps [expr {$osc_rth_w2 + $osc_rth_w1 - 1}]]
set t0 [lindex $taps [expr {$osc_rth_w2 + $osc_rth_w1 + $osc_rth_w0 - 1}]]
tile::port VTH 1 metal1 {*}$evth
tile::port T2  2 metal1 {*}$t2
tile::port T1  3 metal1 {*}$t1
tile::port T0  4 metal1 {*}$t0
tile::port VSS 5 metal1 {*}$evss
save rth
