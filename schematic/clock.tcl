# clock.tcl: netlisters of the two-phase non-overlapping clock generator and
# its rows (the sizing block sizing/clock.tcl says how it works). Sourced by
# schematic/netlist.tcl. The rows' devices come from the tables of
# schematic/clock_devices.tcl, which the layout cells read too.

source [file join $netlist::here clock_devices.tcl]

# row SUBCKT PORTS TABLE KIND W L BODY -- a row's subcircuit from its table,
# with the row's end dummies (one a row end, on BODY) as drawn
proc netlist::row {name ports table kind w l body} {
    set lines [list ".subckt $name $ports"]
    foreach {dev s d g m} $table {
        lappend lines [fet X$dev $d $g $s $body $kind $w $l $m]
    }
    lappend lines [fet XMDUM $body $body $body $body $kind $w $l 2] ".ends $name"
    return [join $lines \n]
}

# clk_pu, clk_nu -- the unit rows: input inverter, NOR gates, phase
# inverters and drivers, the starved inverters' switches, the buffers after
# the long inverters
proc netlist::clk_pu {} {
    global pfet_unit_w pfet_unit_l
    return [row clk_pu "VDDD PH1 INB A1 A2 B1 B2 C1 C2 D1 D2 E1 E2 F1 F2 P1 P1B P2 P2B S1 S2 M1 M2 NM1 NM2" \
        [clkdev::pu] p $pfet_unit_w $pfet_unit_l VDDD]
}
proc netlist::clk_nu {} {
    global nfet_unit_w nfet_unit_l
    return [row clk_nu "VSS PH1 INB A1 A2 B1 B2 C1 C2 D1 D2 E1 E2 F1 F2 P1 P1B P2 P2B M1 M2 NM1 NM2" \
        [clkdev::nu] n $nfet_unit_w $nfet_unit_l VSS]
}

# clk_p2 -- the starving legs, mirrors of the bias cell's GP (L 2 um)
proc netlist::clk_p2 {} {
    global l2_unit_w l2_unit_l
    return [row clk_p2 "VDDD GP S1 S2" [clkdev::p2] p $l2_unit_w $l2_unit_l VDDD]
}

# clkgen -- the clock generator on VDDD: PH1 in, the drives P1 P1B P2 P2B
# out; the long inverters are the oscillator's cells osc_pl and osc_nl
proc netlist::clkgen {} {
    return [join [list \
        ".subckt clkgen VDDD VSS GP PH1 P1 P1B P2 P2B" \
        "X1 VDDD GP S1 S2 clk_p2" \
        "X2 VDDD PH1 INB A1 A2 B1 B2 C1 C2 D1 D2 E1 E2 F1 F2 P1 P1B P2 P2B S1 S2 M1 M2 NM1 NM2 clk_pu" \
        "X3 VSS PH1 INB A1 A2 B1 B2 C1 C2 D1 D2 E1 E2 F1 F2 P1 P1B P2 P2B M1 M2 NM1 NM2 clk_nu" \
        "X4 VDDD M1 M2 E1 E2 osc_pl" \
        "X5 VSS M1 M2 E1 E2 osc_nl" \
        ".ends clkgen"] \n]
}
