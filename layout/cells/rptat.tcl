# rppd rather than rhigh: its spread is +/-10 % against rhigh's +/-25 % (plan, F7)
set pitch 1.0   ;# 0.5 um between bodies: Sal.b wants 0.42 across poly
set ylo -0.45; set yhi [expr {$rppd_long_l + 0.45}]   ;# rppd_long's head pads
tile::new_cell rptat
set str [tile::rstring rppd_long $rptat_nseg $rptat_ndummy $pitch 0.25 $ylo $yhi]
set ring [tile::guard_ring ptap rptat 0.6]

# dummy heads to the ring, one strap down and one up
foreach d [dict get $str dummies] {
    lassign $d x dlo dhi
    tile::rect metal1 [expr {$x-0.13}] [lindex $ring 1] [expr {$x+0.13}] $dlo
    tile::rect metal1 [expr {$x-0.13}] $dhi [expr {$x+0.13}] [lindex $ring 3]
}
lassign [dict get $str ends] ea eb
tile::port A 1 metal1 {*}$ea
tile::port B 2 metal1 {*}$eb
tile::port SUB 3 metal1 [expr {[lindex $ring 0] - 0.13}] 10.0
save rptat
