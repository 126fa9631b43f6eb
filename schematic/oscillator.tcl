# oscillator.tcl: netlisters of the relaxation oscillator and its parts (the
# sizing block sizing/oscillator.tcl says how it works). Sourced by
# schematic/netlist.tcl. Every sub-cell's ports are the nets it touches,
# named as in the oscillator, so that the top reads net for net.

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

# osc_pu -- the PMOS unit fingers: the steering switches SW1 SW2 and the
# logic's pull-ups (comparator buffers, the SR latch, the reset of C1, the
# phase-1 buffer, the CLKOUT gate and its driver); one dummy a row end
proc netlist::osc_pu {} {
    global pfet_unit_w pfet_unit_l
    set a [list $pfet_unit_w $pfet_unit_l]
    return [join [list \
        ".subckt osc_pu VDDD CS VC1 VC2 Q QB N41 N42 R S HOLD RST1B RST1 PH1B PH1 TRIMEN CLKB CLKOUT" \
        [fet XSW1 VC1 PH1B CS VDDD p {*}$a 1] \
        [fet XSW2 VC2 PH1 CS VDDD p {*}$a 1] \
        [fet XPR R N41 VDDD VDDD p {*}$a 1] \
        [fet XPS S N42 VDDD VDDD p {*}$a 1] \
        [fet XPQa mq R VDDD VDDD p {*}$a 1] \
        [fet XPQb Q QB mq VDDD p {*}$a 1] \
        [fet XPBa mb1 S VDDD VDDD p {*}$a 1] \
        [fet XPBb mb2 HOLD mb1 VDDD p {*}$a 1] \
        [fet XPBc QB Q mb2 VDDD p {*}$a 1] \
        [fet XPHa mh PH1B VDDD VDDD p {*}$a 1] \
        [fet XPHb RST1B HOLD mh VDDD p {*}$a 1] \
        [fet XPH2 RST1 RST1B VDDD VDDD p {*}$a 1] \
        [fet XPP1 PH1B Q VDDD VDDD p {*}$a 1] \
        [fet XPP2 PH1 PH1B VDDD VDDD p {*}$a 1] \
        [fet XPCa CLKB PH1 VDDD VDDD p {*}$a 1] \
        [fet XPCb CLKB TRIMEN VDDD VDDD p {*}$a 1] \
        [fet XPCO CLKOUT CLKB VDDD VDDD p {*}$a 4] \
        [fet XMDUM VDDD VDDD VDDD VDDD p {*}$a 2] \
        ".ends osc_pu"] \n]
}

# osc_nu -- the NMOS unit fingers: the comparators' second stages XS, the
# capacitors' reset switches, the trim switches across the ladder's
# sections, and the logic's pull-downs; one dummy a row end
proc netlist::osc_nu {} {
    global nfet_unit_w nfet_unit_l
    set a [list $nfet_unit_w $nfet_unit_l]
    return [join [list \
        ".subckt osc_nu VSS N21 N22 N31 N32 VC1 VC2 RST1 Q QB VTH T2 T1 T0 TRIM0 TRIM1 TRIM2 N41 N42 R S HOLD RST1B PH1B PH1 TRIMEN CLKB CLKOUT" \
        [fet XS1 N31 N21 VSS VSS n {*}$a 1] \
        [fet XS2 N32 N22 VSS VSS n {*}$a 1] \
        [fet XR1 VC1 RST1 VSS VSS n {*}$a 1] \
        [fet XR2 VC2 PH1 VSS VSS n {*}$a 1] \
        [fet XT2 VTH TRIM2 T2 VSS n {*}$a 1] \
        [fet XT1 T2 TRIM1 T1 VSS n {*}$a 1] \
        [fet XT0 T1 TRIM0 T0 VSS n {*}$a 1] \
        [fet XNR R N41 VSS VSS n {*}$a 1] \
        [fet XNS S N42 VSS VSS n {*}$a 1] \
        [fet XNQa Q R VSS VSS n {*}$a 1] \
        [fet XNQb Q QB VSS VSS n {*}$a 1] \
        [fet XNBa QB S VSS VSS n {*}$a 1] \
        [fet XNBb QB HOLD VSS VSS n {*}$a 1] \
        [fet XNBc QB Q VSS VSS n {*}$a 1] \
        [fet XNHa RST1B PH1B VSS VSS n {*}$a 1] \
        [fet XNHb RST1B HOLD VSS VSS n {*}$a 1] \
        [fet XNH2 RST1 RST1B VSS VSS n {*}$a 1] \
        [fet XNP1 PH1B Q VSS VSS n {*}$a 1] \
        [fet XNP2 PH1 PH1B VSS VSS n {*}$a 1] \
        [fet XNCa CLKB PH1 mc VSS n {*}$a 1] \
        [fet XNCb mc TRIMEN VSS VSS n {*}$a 1] \
        [fet XNCO CLKOUT CLKB VSS VSS n {*}$a 2] \
        [fet XMDUM VSS VSS VSS VSS n {*}$a 2] \
        ".ends osc_nu"] \n]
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

# rth -- the threshold resistor: rhigh segments from VTH down to VSS in four
# sections, w2 (VTH to T2), w1 (T2 to T1), w0 (T1 to T0) and r0 (T0 to VSS),
# and the end dummies with both heads on the ring
proc netlist::rth {} {
    global rhigh_unit_w rhigh_unit_l osc_rth_r0 osc_rth_w0 osc_rth_w1 osc_rth_w2
    set w [um $rhigh_unit_w]; set l [um $rhigh_unit_l]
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
        "X3 VDDD CS VC1 VC2 Q QB N41 N42 R S HOLD RST1B RST1 PH1B PH1 TRIMEN CLKB CLKOUT osc_pu" \
        "X4 VSS N21 N22 N31 N32 VC1 VC2 RST1 Q QB VTH T2 T1 T0 TRIM0 TRIM1 TRIM2 N41 N42 R S HOLD RST1B PH1B PH1 TRIMEN CLKB CLKOUT osc_nu" \
        "X5 VDDD N31 N32 N41 N42 osc_pl" \
        "X6 VSS N31 N32 N41 N42 osc_nl" \
        "X7 VTH T2 T1 T0 VSS rth" \
        "X8 VC1 VSS VSS ctime" \
        "X9 VC2 VSS VSS ctime" \
        ".ends oscillator"] \n]
}
