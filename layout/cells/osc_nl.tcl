# osc_nl: the oscillator's long, weak NMOS pull-downs NL1 (N31 to N41) and NL2
# (N32 to N42), nfet_long fingers in one row with a shorted dummy at each
# end, in its own p-tap ring tied to the VSS bus. Ports VSS N31 N32 N41 N42.
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 11.0   ;# 0.32 um of field between the fingers' actives (Act.b 0.21)
tile::new_cell osc_nl
tile::table_row nfet_long ptap VSS $pitch {NL1 VSS N41 N31 1  NL2 VSS N42 N32 1} \
    {VSS N41 N42} {N31 N32} {VSS N31 N32 N41 N42}
save osc_nl
