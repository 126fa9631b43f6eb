# osc_n2: the oscillator comparators' NMOS mirror loads, L 2 um: L11
# (diode on N11) and L21 of comparator 1, L12 (diode on N12) and L22 of
# comparator 2, common-centroid (21 11 12 22 22 12 11 21), one dummy a row
# end, in its own p-tap ring tied to the VSS bus. Ports N11 N21 N12 N22 VSS.
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 3.1   ;# 2.68 um actives, 0.42 um of field between them
if {$osc_pair_m % 2} { error "osc_n2: osc_pair_m = $osc_pair_m is not even (common centroid)" }
tile::new_cell osc_n2
set lv [tile::bus_levels 3 2]
lassign [dict get $lv below] yv y21 y22
lassign [dict get $lv above] y11 y12
set buses [dict create VSS $yv N21 $y21 N22 $y22 N11 $y11 N12 $y12]
set conn [dict create L11 {s VSS d N11 g N11} L21 {s VSS d N21 g N11} \
                      L12 {s VSS d N12 g N12} L22 {s VSS d N22 g N12}]
set half {}
for {set k 0} {$k < $osc_pair_m / 2} {incr k} { lappend half L21 L11 L12 L22 }
set slots [concat [tile::dummies DL 1] $half [lreverse $half] [tile::dummies DR 1]]
set row [tile::fet_row nfet_l2 $slots $pitch $buses $conn]
set ring [tile::ring_row ptap osc_n2 $row 0.6]
tile::ring_tie ring_vss $ring [dict get $row x0] $yv
set xl [expr {[dict get $row x0] + 0.1}]
tile::port N11 1 metal2 $xl $y11
tile::port N21 2 metal2 $xl $y21
tile::port N12 3 metal2 $xl $y12
tile::port N22 4 metal2 $xl $y22
tile::port VSS 5 metal2 $xl $yv
save osc_n2
