# oscillator.tcl: netlisters of the relaxation oscillator and its parts (the
# sizing block sizing/oscillator.tcl says how it works). Sourced by
# schematic/netlist.tcl. Every sub-cell's ports are the nets it touches,
# named as in the oscillator, so that the top reads net for net.

source [file join $netlist::here osc_devices.tcl]

# osc_p2 -- the PMOS of L 2 um in one row, common-centroid about its middle:
# charge leg MPC and threshold leg MPT (GP mirrors), each comparator's tail
# K and second-stage load SL, and the two input pairs A B B A; one dummy a
# row end
proc netlist::osc_p2 {} {
    global l2_unit_w l2_unit_l osc_charge_m osc_thresh_m osc_tail_m osc_load_m osc_pair_m
    set a [list $l2_unit_w $l2_unit_l]
    return [join [list \
        ".subckt osc_p2 VDDD GP CS VTH TK1 TK2 N31 N32 VC1 VC2 N11 N21 N12 N22" \
        [fet XMPC CS GP VDDD VDDD p {*}$a $osc_charge_m] \
        [fet XMPT VTH GP VDDD VDDD p {*}$a $osc_thresh_m] \
        [fet XK1 TK1 GP VDDD VDDD p {*}$a $osc_tail_m] \
        [fet XK2 TK2 GP VDDD VDDD p {*}$a $osc_tail_m] \
        [fet XSL1 N31 GP VDDD VDDD p {*}$a $osc_load_m] \
        [fet XSL2 N32 GP VDDD VDDD p {*}$a $osc_load_m] \
        [fet XA1 N11 VTH TK1 VDDD p {*}$a $osc_pair_m] \
        [fet XB1 N21 VC1 TK1 VDDD p {*}$a $osc_pair_m] \
        [fet XA2 N12 VTH TK2 VDDD p {*}$a $osc_pair_m] \
        [fet XB2 N22 VC2 TK2 VDDD p {*}$a $osc_pair_m] \
        [fet XMDUM VDDD VDDD VDDD VDDD p {*}$a 2] \
        ".ends osc_p2"] \n]
}

# osc_n2 -- the comparators' NMOS mirror loads, L 2 um: L1 (diode) and L2
# of each, common-centroid; one dummy a row end
proc netlist::osc_n2 {} {
    global l2_unit_w l2_unit_l osc_pair_m
    set a [list $l2_unit_w $l2_unit_l]
    return [join [list \
        ".subckt osc_n2 N11 N21 N12 N22 VSS" \
        [fet XL11 N11 N11 VSS VSS n {*}$a $osc_pair_m] \
        [fet XL21 N21 N11 VSS VSS n {*}$a $osc_pair_m] \
        [fet XL12 N12 N12 VSS VSS n {*}$a $osc_pair_m] \
        [fet XL22 N22 N12 VSS VSS n {*}$a $osc_pair_m] \
        [fet XMDUM VSS VSS VSS VSS n {*}$a 2] \
        ".ends osc_n2"] \n]
}

# osc_pu, osc_nu -- the unit rows, from the tables of
# schematic/osc_devices.tcl that the layout reads too
proc netlist::osc_pu {} {
    global pfet_unit_w pfet_unit_l
    return [row osc_pu "VDDD CS VC1 VC2 Q QB N41 N42 R S HOLD RST1B RST1 PH1B PH1 TRIMEN CLKB CLKOUT MQ MB1 MB2 MH MC" \
        [oscdev::pu] p $pfet_unit_w $pfet_unit_l VDDD]
}
proc netlist::osc_nu {} {
    global nfet_unit_w nfet_unit_l
    return [row osc_nu "VSS N21 N22 N31 N32 VC1 VC2 RST1 Q QB VTH T2 T1 T0 TRIM0 TRIM1 TRIM2 N41 N42 R S HOLD RST1B PH1B PH1 TRIMEN CLKB CLKOUT MQ MB1 MB2 MH MC" \
        [oscdev::nu] n $nfet_unit_w $nfet_unit_l VSS]
}

# osc_pl, osc_nl -- the long, weak inverters after the comparators (their
# inputs N31 N32 move slowly, so their crowbar current stays small), and
# their row-end dummies on the supply, as drawn
proc netlist::osc_pl {} {
    global plong_w plong_l
    return [join [list ".subckt osc_pl VDDD N31 N32 N41 N42" \
        [fet XPL1 N41 N31 VDDD VDDD p $plong_w $plong_l 1] \
        [fet XPL2 N42 N32 VDDD VDDD p $plong_w $plong_l 1] \
        [fet XMDUM VDDD VDDD VDDD VDDD p $plong_w $plong_l 2] ".ends osc_pl"] \n]
}
proc netlist::osc_nl {} {
    global nlong_w nlong_l
    return [join [list ".subckt osc_nl VSS N31 N32 N41 N42" \
        [fet XNL1 N41 N31 VSS VSS n $nlong_w $nlong_l 1] \
        [fet XNL2 N42 N32 VSS VSS n $nlong_w $nlong_l 1] \
        [fet XMDUM VSS VSS VSS VSS n $nlong_w $nlong_l 2] ".ends osc_nl"] \n]
}

# rth -- the threshold resistor: long rhigh segments from VTH down to VSS in
# four sections, w2 (VTH to T2), w1 (T2 to T1), w0 (T1 to T0) and r0 (T0 to
# VSS), and the end dummies with both heads on the ring
proc netlist::rth {} {
    global rhigh_long_w rhigh_long_l osc_rth_r0 osc_rth_w0 osc_rth_w1 osc_rth_w2
    set w [um $rhigh_long_w]; set l [um $rhigh_long_l]
    set lines [list ".subckt rth VTH T2 T1 T0 VSS"]
    set k 0
    foreach {top bot n} [list VTH T2 $osc_rth_w2 T2 T1 $osc_rth_w1 T1 T0 $osc_rth_w0 T0 VSS $osc_rth_r0] {
        for {set j 1} {$j <= $n} {incr j} {
            incr k
            set a [expr {$j == 1 ? $top : "r[expr {$k - 1}]"}]
            set b [expr {$j == $n ? $bot : "r$k"}]
            lappend lines "XR$k $a $b VSS rhigh w=$w l=$l m=1 b=0"
        }
    }
    lappend lines "XRDUM VSS VSS VSS rhigh w=$w l=$l m=2 b=0"
    lappend lines ".ends rth"
    return [join $lines \n]
}

# oscillator -- the relaxation oscillator on VDDD, biased by the bias cell's
# PMOS gate GP: two timing capacitors (ctime) charged in turn to V_TH, two
# comparators and an SR latch Q (phase 1); HOLD = 1 holds Q at 1 and both
# capacitors at VSS; CLKOUT = PH1 while TRIMEN = 1, VSS otherwise. The
# steering and reset switches take the buffered phases PH1 and PH1B, not the
# latch's Q and QB: on a 1 ms supply ramp (run by hand, tt) both capacitors
# charged past V_TH before the latch resolved, both comparators held R and
# S, Q = QB = 0 turned both steering switches on and neither reset, and the
# clock never started; and a latch left halfway (Q and QB near 0.43 V) half
# opened every switch, held both capacitors at VSS and so got no input. From
# the buffers, one capacitor always charges while the other is reset.
proc netlist::oscillator {} {
    return [join [list \
        ".subckt oscillator VDDD VSS GP HOLD TRIM0 TRIM1 TRIM2 TRIMEN CLKOUT PH1" \
        "X1 VDDD GP CS VTH TK1 TK2 N31 N32 VC1 VC2 N11 N21 N12 N22 osc_p2" \
        "X2 N11 N21 N12 N22 VSS osc_n2" \
        "X3 VDDD CS VC1 VC2 Q QB N41 N42 R S HOLD RST1B RST1 PH1B PH1 TRIMEN CLKB CLKOUT MQ MB1 MB2 MH MC osc_pu" \
        "X4 VSS N21 N22 N31 N32 VC1 VC2 RST1 Q QB VTH T2 T1 T0 TRIM0 TRIM1 TRIM2 N41 N42 R S HOLD RST1B PH1B PH1 TRIMEN CLKB CLKOUT MQ MB1 MB2 MH MC osc_nu" \
        "X5 VDDD N31 N32 N41 N42 osc_pl" \
        "X6 VSS N31 N32 N41 N42 osc_nl" \
        "X7 VTH T2 T1 T0 VSS rth" \
        "X8 VC1 VSS VSS ctime" \
        "X9 VC2 VSS VSS ctime" \
        ".ends oscillator"] \n]
}
