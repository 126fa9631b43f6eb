# rptat: the bias cell's PTAT resistor R_P, a string of rppd unit segments
# with one dummy segment at each end, in its own p-tap ring.
# Ports A B (the string's ends) SUB (the ring).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

# rppd rather than rhigh: its spread is +/-10 % against rhigh's +/-25 % (plan, F7)
set pitch 1.0   ;# 0.5 um between bodies: Sal.b wants 0.42 across poly
tile::new_cell rptat
set str [tile::rstring rppd_unit $rptat_nseg $rptat_ndummy $pitch 0.25 -0.45 20.45]
set ring [tile::guard_ring ptap rptat 0.6]
# dummy heads tie to the ring, one strap down and one up
foreach d [dict get $str dummies] {
    lassign $d x ylo yhi
    tile::rect metal1 [expr {$x-0.13}] [lindex $ring 1] [expr {$x+0.13}] $ylo
    tile::rect metal1 [expr {$x-0.13}] $yhi [expr {$x+0.13}] [lindex $ring 3]
}
lassign [dict get $str ends] ea eb
tile::port A 1 metal1 {*}$ea
tile::port B 2 metal1 {*}$eb
tile::port SUB 3 metal1 [expr {[lindex $ring 0] - 0.13}] 10.0
save rptat
