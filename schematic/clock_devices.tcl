# clock_devices.tcl: the device tables of the clock generator's rows, read
# by both its netlister (schematic/clock.tcl) and its layout cells
# (layout/cells/clk_*.tcl), so that a device or a connection is written
# once. A row is a list of DEVICE SOURCE DRAIN GATE FINGERS; the body is the
# row's supply. Needs build/params.tcl sourced first.
#
# Per phase k (1, 2): Ak = NOR (A1 of not PH1 and D2, A2 of PH1 and D1);
# Bk, Ck inverters; the drives Pk (from Bk) and PkB (from Ck); the starved
# inverter PSk, NSk (gate Pk) on Mk, fed by the leg SLk from GP; the long
# inverter Mk to Ek (cells osc_pl, osc_nl); Fk, Dk unit inverters. The
# middle net NMk of each NOR's pull-up stack would float while its top
# device is off; the keeper KNk, an NMOS gated as that device, holds it at
# VSS then, which is where the stack's bottom device would take it.

namespace eval clkdev {}

# pu -- the unit PMOS row (pfet_unit), body VDDD
proc clkdev::pu {} {
    global clk_drv_pm
    return [list \
        I0P VDDD INB PH1 1 \
        N1Pa VDDD NM1 INB 1 N1Pb NM1 A1 D2 1 \
        N2Pa VDDD NM2 PH1 1 N2Pb NM2 A2 D1 1 \
        B1P VDDD B1 A1 1    C1P VDDD C1 B1 1 \
        B2P VDDD B2 A2 1    C2P VDDD C2 B2 1 \
        DP1 VDDD P1 B1 $clk_drv_pm  DP1B VDDD P1B C1 $clk_drv_pm \
        DP2 VDDD P2 B2 $clk_drv_pm  DP2B VDDD P2B C2 $clk_drv_pm \
        PS1 S1 M1 P1 1      PS2 S2 M2 P2 1 \
        F1P VDDD F1 E1 1    G1P VDDD D1 F1 1 \
        F2P VDDD F2 E2 1    G2P VDDD D2 F2 1]
}

# nu -- the unit NMOS row (nfet_unit), body VSS
proc clkdev::nu {} {
    global clk_drv_nm
    return [list \
        I0N VSS INB PH1 1 \
        N1Na VSS A1 INB 1   N1Nb VSS A1 D2 1    KN1 VSS NM1 INB 1 \
        N2Na VSS A2 PH1 1   N2Nb VSS A2 D1 1    KN2 VSS NM2 PH1 1 \
        B1N VSS B1 A1 1     C1N VSS C1 B1 1 \
        B2N VSS B2 A2 1     C2N VSS C2 B2 1 \
        DN1 VSS P1 B1 $clk_drv_nm   DN1B VSS P1B C1 $clk_drv_nm \
        DN2 VSS P2 B2 $clk_drv_nm   DN2B VSS P2B C2 $clk_drv_nm \
        NS1 VSS M1 P1 1     NS2 VSS M2 P2 1 \
        F1N VSS F1 E1 1     G1N VSS D1 F1 1 \
        F2N VSS F2 E2 1     G2N VSS D2 F2 1]
}

# p2 -- the starving legs (pfet_l2, mirrors of GP), body VDDD: each stage's
# clk_starve_m fingers in two halves, interleaved A B B A so that the two
# gaps match
proc clkdev::p2 {} {
    global clk_starve_m
    if {$clk_starve_m % 2} { error "clk_starve_m = $clk_starve_m: the legs interleave in halves" }
    set h [expr {$clk_starve_m / 2}]
    return [list SL1a VDDD S1 GP $h  SL2a VDDD S2 GP $h  SL2b VDDD S2 GP $h  SL1b VDDD S1 GP $h]
}

# BUS ORDER OF THE UNIT ROWS
# The rows' buses run the whole row side by side, so each bus couples most
# to its two neighbours (about 10 fF). Each phase's delay nodes Sk, Mk and
# Ek lie only beside the supply, PH1, INB, their own phase's nets and Dk,
# which are still or move with Ek while Ek crosses the threshold of its
# buffer Fk. The other phase's nets switch just then: beside Ek, its kick
# throws Ek back over that threshold, and the other phase rises as a burst
# of pulses. Fk, which moves against Ek, is kept away from it too.

# gate_buses -- the gate buses of clk_pu and clk_nu, nearest the fingers first
proc clkdev::gate_buses {} {
    return {PH1 INB D1 E1 B1 P1 C1 A1 F1 F2 A2 C2 P2 B2 E2 D2}
}

# sd_buses SUPPLY -- the source and drain buses of the row on SUPPLY
# (VDDD: clk_pu, VSS: clk_nu), the supply nearest the fingers
proc clkdev::sd_buses {supply} {
    switch $supply {
        VDDD { return {VDDD M1 S1 P1B NM1 NM2 P2B S2 M2} }
        VSS { return {VSS M1 P1B NM1 NM2 P2B M2} }
        default { error "clkdev::sd_buses: no row on $supply" }
    }
}

# ordered NETS ORDER -- ORDER, once it holds exactly the nets NETS of a row
proc clkdev::ordered {nets order} {
    if {[lsort $nets] ne [lsort $order]} {
        error "clkdev: the bus order {$order} is not the row's buses {$nets}"
    }
    return $order
}
