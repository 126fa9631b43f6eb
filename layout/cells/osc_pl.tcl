# osc_pl: the oscillator's long, weak PMOS pull-ups PL1 (N31 to N41) and PL2
# (N32 to N42), pfet_long fingers in one row with a shorted dummy at each
# end, in its own n-tap ring tied to the VDDD bus. Ports VDDD N31 N32 N41 N42.
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 11.0   ;# 0.32 um of field between the fingers' actives (Act.b 0.21)
tile::new_cell osc_pl
tile::table_row pfet_long ntap VDDD $pitch {PL1 VDDD N41 N31 1  PL2 VDDD N42 N32 1} \
    {VDDD N41 N42} {N31 N32} {VDDD N31 N32 N41 N42}
save osc_pl
