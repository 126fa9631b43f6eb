# osc_pl: the oscillator's long, weak PMOS pull-ups PL1 (N31 to N41) and PL2
# (N32 to N42), pfet_long fingers in one row with a shorted dummy at each
# end, in its own n-tap ring tied to the VDDD bus. Ports VDDD N31 N32 N41 N42.
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 11.0   ;# 0.32 um of field between the fingers' actives (Act.b 0.21)
tile::new_cell osc_pl
set lv [tile::bus_levels 3 2 pfet_long]
lassign [dict get $lv below] yv y41 y42
lassign [dict get $lv above] y31 y32
set buses [dict create VDDD $yv N41 $y41 N42 $y42 N31 $y31 N32 $y32]
set conn [dict create PL1 {s VDDD d N41 g N31} PL2 {s VDDD d N42 g N32}]
set row [tile::fet_row pfet_long {DL PL1 PL2 DR} $pitch $buses $conn]
set ring [tile::ring_row ntap osc_pl $row 0.6]
tile::ring_tie ring_vddd $ring [dict get $row x0] $yv
set xl [expr {[dict get $row x0] + 0.1}]
tile::port VDDD 1 metal2 $xl $yv
tile::port N31  2 metal2 $xl $y31
tile::port N32  3 metal2 $xl $y32
tile::port N41  4 metal2 $xl $y41
tile::port N42  5 metal2 $xl $y42
save osc_pl
