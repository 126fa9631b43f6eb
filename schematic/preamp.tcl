# preamp.tcl: netlisters of the preamplifier and its rows. Sourced by
# schematic/netlist.tcl. The rows' devices come from the tables of
# schematic/preamp_devices.tcl, which the layout cells read too.

source [file join $netlist::here preamp_devices.tcl]

# merged_row SUBCKT PORTS TABLE KIND W L BODY -- a row's subcircuit from its
# table, each device's entries joined into one instance (its fingers summed),
# with the row's end dummies (one a row end, on BODY) as drawn
proc netlist::merged_row {name ports table kind w l body} {
    set order {}
    set conn [dict create]
    set fingers [dict create]
    foreach {dev s d g m} $table {
        if {[dict exists $conn $dev]} {
            if {[dict get $conn $dev] ne [list $s $d $g]} {
                error "netlist::merged_row: $dev is wired two ways in $name"
            }
            dict incr fingers $dev $m
        } else {
            lappend order $dev
            dict set conn $dev [list $s $d $g]
            dict set fingers $dev $m
        }
    }
    set lines [list ".subckt $name $ports"]
    foreach dev $order {
        lassign [dict get $conn $dev] s d g
        lappend lines [fet X$dev $d $g $s $body $kind $w $l [dict get $fingers $dev]]
    }
    lappend lines [fet XMDUM $body $body $body $body $kind $w $l 2] ".ends $name"
    return [join $lines \n]
}

proc netlist::pre_n1 {} {
    global l2_unit_w l2_unit_l
    return [merged_row pre_n1 "VSS IB VBP G1 G2 D1 D2" [predev::n1] n $l2_unit_w $l2_unit_l VSS]
}
proc netlist::pre_n2 {} {
    global l2_unit_w l2_unit_l
    return [merged_row pre_n2 "VSS VDDA IB VBP D1 D2 PO1 PO2 CM" [predev::n2] n $l2_unit_w $l2_unit_l VSS]
}
proc netlist::pre_p1 {} {
    global plong_w plong_l
    return [merged_row pre_p1 "VDDA VBP PO1" [predev::p1] p $plong_w $plong_l VDDA]
}
proc netlist::pre_p2 {} {
    global plong_w plong_l
    return [merged_row pre_p2 "VDDA VBP PO2" [predev::p2] p $plong_w $plong_l VDDA]
}
proc netlist::pre_p3 {} {
    global plong_w plong_l
    return [merged_row pre_p3 "VDDA VBP CM PO1" [predev::p3] p $plong_w $plong_l VDDA]
}
proc netlist::pre_p4 {} {
    global plong_w plong_l
    return [merged_row pre_p4 "VDDA CM PO2" [predev::p4] p $plong_w $plong_l VDDA]
}

# pre_cap -- an output capacitor: cap_cmim units with a ring of shorted
# dummies, in its own p-tap ring, as the oscillator's ctime
proc netlist::pre_cap {} {
    global cmim_unit_w pre_cap_cols pre_cap_rows
    set w [um $cmim_unit_w]
    set ndum [expr {2 * ($pre_cap_cols + $pre_cap_rows) + 4}]
    return [join [list \
        ".subckt pre_cap CT CB SUB" \
        "XC CT CB cap_cmim w=$w l=$w m=[expr {$pre_cap_cols * $pre_cap_rows}]" \
        "XCDUM CB CB cap_cmim w=$w l=$w m=$ndum" \
        ".ends pre_cap"] \n]
}

# preamp -- the preamplifier on VDDA: the pair's gates G1 G2 from the input
# chopper, the bias cell's current into IB, the outputs PO1 PO2 to the
# demodulator
proc netlist::preamp {} {
    return [join [list \
        ".subckt preamp VDDA VSS IB G1 G2 PO1 PO2" \
        "X1 VSS IB VBP G1 G2 D1 D2 pre_n1" \
        "X2 VSS VDDA IB VBP D1 D2 PO1 PO2 CM pre_n2" \
        "X4 VDDA VBP PO1 pre_p1" \
        "X5 VDDA VBP PO2 pre_p2" \
        "X6 VDDA VBP CM PO1 pre_p3" \
        "X7 VDDA CM PO2 pre_p4" \
        "X8 PO1 VSS VSS pre_cap" \
        "X9 PO2 VSS VSS pre_cap" \
        ".ends preamp"] \n]
}
