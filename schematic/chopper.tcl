# chopper.tcl: the input chopper's device table and netlister. Sourced by
# schematic/netlist.tcl; the layout cell layout/cells/chopper.tcl reads the
# same table. Needs build/params.tcl sourced first.

namespace eval chopdev {}

# row -- the four switches (nfet_unit), body VSS: on phase 1 INP to G1 and
# INN to G2, on phase 2 crossed; the two phases' switches interleaved
proc chopdev::row {} {
    global chop_sw_m
    return [list \
        S1 INP G1 P1 $chop_sw_m  S3 INP G2 P2 $chop_sw_m \
        S4 INN G1 P2 $chop_sw_m  S2 INN G2 P1 $chop_sw_m]
}

# chopper -- the input chopper: INP INN from the detector, G1 G2 to the
# pair's gates, the phases' NMOS drives P1 P2
proc netlist::chopper {} {
    global nfet_unit_w nfet_unit_l
    return [row chopper "VSS INP INN G1 G2 P1 P2" [chopdev::row] n $nfet_unit_w $nfet_unit_l VSS]
}
