# osc_pu: the oscillator's PMOS unit fingers in one row: the steering
# switches SW1 SW2 (CS to VC1, VC2) and the logic's pull-ups, each series
# stack finger by finger (mq, mb1 mb2, mh between them), each finger a
# device of its own; one dummy a row end, in its own n-tap ring tied to the
# VDDD bus. Ports VDDD CS VC1 VC2 Q QB N41 N42 R S HOLD RST1B RST1 PH1B PH1
# TRIMEN CLKB CLKOUT.
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

set pitch 1.6   ;# 0.42 um of field between actives, room for via pads
# device: source, drain, gate, fingers, as in the netlist
set devs {
    SW1 CS VC1 PH1B 1   SW2 CS VC2 PH1 1
    PR VDDD R N41 1     PS VDDD S N42 1
    PQa VDDD mq R 1     PQb mq Q QB 1
    PBa VDDD mb1 S 1    PBb mb1 mb2 HOLD 1   PBc mb2 QB Q 1
    PHa VDDD mh PH1B 1  PHb mh RST1B HOLD 1  PH2 VDDD RST1 RST1B 1
    PP1 VDDD PH1B Q 1   PP2 VDDD PH1 PH1B 1
    PCa VDDD CLKB PH1 1 PCb VDDD CLKB TRIMEN 1  PCO VDDD CLKOUT CLKB 4
}
# nets on drains or sources alone run below the row, gate nets above it
set below {VDDD CS VC1 VC2 mq mb1 mb2 mh RST1 CLKOUT}
set above {QB Q N41 N42 R S HOLD RST1B PH1B PH1 TRIMEN CLKB}
set ports {VDDD CS VC1 VC2 Q QB N41 N42 R S HOLD RST1B RST1 PH1B PH1 TRIMEN CLKB CLKOUT}
tile::new_cell osc_pu
tile::table_row pfet_unit ntap VDDD $pitch $devs $below $above $ports
save osc_pu
