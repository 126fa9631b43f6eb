# osc_nu: the oscillator's NMOS unit fingers in one row: the comparators'
# second stages S1 S2, the capacitors' reset switches R1 R2, the trim
# switches T2 T1 T0 across the threshold ladder's sections, and the logic's
# pull-downs, the CLKOUT gate's series pair finger by finger (mc between),
# each finger a device of its own; one dummy a row end, in its own p-tap
# ring tied to the VSS bus. Ports VSS N21 N22 N31 N32 VC1 VC2 RST1 Q QB VTH
# T2 T1 T0 TRIM0 TRIM1 TRIM2 N41 N42 R S HOLD RST1B PH1B PH1 TRIMEN CLKB
# CLKOUT. Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 1.6   ;# 0.42 um of field between actives, room for via pads
# device: source, drain, gate, fingers, as in the netlist
set devs {
    S1 VSS N31 N21 1    S2 VSS N32 N22 1
    R1 VSS VC1 RST1 1   R2 VSS VC2 PH1 1
    T2 T2 VTH TRIM2 1   T1 T1 T2 TRIM1 1    T0 T0 T1 TRIM0 1
    NR VSS R N41 1      NS VSS S N42 1
    NQa VSS Q R 1       NQb VSS Q QB 1
    NBa VSS QB S 1      NBb VSS QB HOLD 1   NBc VSS QB Q 1
    NHa VSS RST1B PH1B 1 NHb VSS RST1B HOLD 1  NH2 VSS RST1 RST1B 1
    NP1 VSS PH1B Q 1    NP2 VSS PH1 PH1B 1
    NCa mc CLKB PH1 1   NCb VSS mc TRIMEN 1  NCO VSS CLKOUT CLKB 2
}
# nets on drains or sources alone run below the row, gate nets above it
set below {VSS N31 N32 VC1 VC2 VTH T2 T1 T0 mc CLKOUT}
set above {N21 N22 RST1 Q QB TRIM2 TRIM1 TRIM0 N41 N42 R S HOLD RST1B PH1B PH1 TRIMEN CLKB}
set ports {VSS N21 N22 N31 N32 VC1 VC2 RST1 Q QB VTH T2 T1 T0 TRIM0 TRIM1 TRIM2 N41 N42 R S
           HOLD RST1B PH1B PH1 TRIMEN CLKB CLKOUT}
tile::new_cell osc_nu
tile::table_row nfet_unit ptap VSS $pitch $devs $below $above $ports
save osc_nu
