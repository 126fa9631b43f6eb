# pair.tcl: netlisters of the input pair, the detector primitive, the tail
# mirror and the input stage. Sourced by schematic/netlist.tcl.

# pair_in -- PMOS input pair: fingers a side in parallel (m), the row-end
# dummies with gate, source and drain on the well, as drawn.
proc netlist::pair_in {} {
    global pfet_unit_w pfet_unit_l pair_in_nf pair_in_ndummy
    set a [list $pfet_unit_w $pfet_unit_l]
    return [join [list ".subckt pair_in D1 D2 G1 G2 S B" \
        [fet XMA D1 G1 S B p {*}$a $pair_in_nf] \
        [fet XMB D2 G2 S B p {*}$a $pair_in_nf] \
        [fet XMDUM B B B B p {*}$a [expr {2 * $pair_in_ndummy}]] \
        ".ends pair_in"] \n]
}

# detector -- the THz detector FET: two fingers, common gate, source and bulk
proc netlist::detector {} {
    global det_w det_l
    return [join [list ".subckt detector D1 D2 G S B" \
        [fet XM1 D1 G S B n $det_w $det_l 1] \
        [fet XM2 D2 G S B n $det_w $det_l 1] \
        ".ends detector"] \n]
}

# tail -- PMOS tail mirror: diode-connected reference fingers and output
# fingers in parallel (m), the row-end dummies on the well, as drawn.
proc netlist::tail {} {
    global pfet_unit_w pfet_unit_l tail_nref tail_nout tail_ndummy
    set a [list $pfet_unit_w $pfet_unit_l]
    return [join [list ".subckt tail IREF ITAIL S B" \
        [fet XMR IREF IREF S B p {*}$a $tail_nref] \
        [fet XMO ITAIL IREF S B p {*}$a $tail_nout] \
        [fet XMDUM B B B B p {*}$a [expr {2 * $tail_ndummy}]] \
        ".ends tail"] \n]
}

# input_stage -- the input pair on its tail mirror; both wells and the
# stage's ring are one n-well, NW.
proc netlist::input_stage {} {
    return [join [list \
        ".subckt input_stage D1 D2 G1 G2 IREF VDDA NW" \
        "X1 D1 D2 G1 G2 TAIL NW pair_in" \
        "X2 IREF TAIL VDDA NW tail" \
        ".ends input_stage"] \n]
}
