# The device tables of the oscillator's unit rows, read by both the netlister
# (schematic/oscillator.tcl) and the layout cells (layout/cells/osc_pu.tcl,
# osc_nu.tcl). A row is a list of DEVICE SOURCE DRAIN GATE FINGERS; the body
# is the row's supply. Series stacks are written finger by finger, their
# middle nets in lower case, but for those that a keeper in the other row
# holds: each would float while the stack's end device is off, and the
# keeper, gated as that device, holds it at the level the stack's other
# device would take it to (MQ, MB1, MB2, MH at VSS; MC at VDDD).

namespace eval oscdev {}

# pu -- the unit PMOS row (pfet_unit), body VDDD: the steering switches, the
# comparators' buffers, the SR latch, the reset of C1, the phase-1 buffer,
# the CLKOUT gate and its driver
proc oscdev::pu {} {
    return {
        SW1 CS VC1 PH1B 1    SW2 CS VC2 PH1 1
        KC VDDD MC TRIMEN 1
        PR VDDD R N41 1      PS VDDD S N42 1
        PQa VDDD MQ R 1      PQb MQ Q QB 1
        PBa VDDD MB1 S 1     PBb MB1 MB2 HOLD 1   PBc MB2 QB Q 1
        PHa VDDD MH PH1B 1   PHb MH RST1B HOLD 1  PH2 VDDD RST1 RST1B 1
        PP1 VDDD PH1B Q 1    PP2 VDDD PH1 PH1B 1
        PCa VDDD CLKB PH1 1  PCb VDDD CLKB TRIMEN 1  PCO VDDD CLKOUT CLKB 4
    }
}

# nu -- the unit NMOS row (nfet_unit), body VSS: the comparators' second
# stages, the capacitors' reset switches, the trim switches across the
# threshold ladder's sections, and the logic's pull-downs
proc oscdev::nu {} {
    return {
        S1 VSS N31 N21 1     S2 VSS N32 N22 1
        R1 VSS VC1 RST1 1    R2 VSS VC2 PH1 1
        T2 T2 VTH TRIM2 1    T1 T1 T2 TRIM1 1     T0 T0 T1 TRIM0 1
        NR VSS R N41 1       NS VSS S N42 1
        NQa VSS Q R 1        NQb VSS Q QB 1       KQ VSS MQ R 1
        NBa VSS QB S 1       NBb VSS QB HOLD 1    NBc VSS QB Q 1
        KB1 VSS MB1 S 1      KB2 VSS MB2 HOLD 1
        NHa VSS RST1B PH1B 1 NHb VSS RST1B HOLD 1 NH2 VSS RST1 RST1B 1
        KH VSS MH PH1B 1
        NP1 VSS PH1B Q 1     NP2 VSS PH1 PH1B 1
        NCa MC CLKB PH1 1    NCb VSS MC TRIMEN 1  NCO VSS CLKOUT CLKB 2
    }
}
