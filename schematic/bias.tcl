# bias.tcl: netlisters of the delta-VBE bias cell and its parts. Sourced by
# schematic/netlist.tcl. The top's instances come from the table of
# schematic/bias_parts.tcl, which the layout reads too.

source [file join $netlist::here bias_parts.tcl]

# pcore -- the bias cell's PMOS mirror M3 M4 (diode) M5 and its dummies
proc netlist::pcore {} {
    global l2_unit_w l2_unit_l bias_core_m
    set a [list $l2_unit_w $l2_unit_l]
    return [join [list ".subckt pcore S X IOUT GP B" \
        [fet XM3 X GP S B p {*}$a $bias_core_m] \
        [fet XM4 GP GP S B p {*}$a $bias_core_m] \
        [fet XM5 IOUT GP S B p {*}$a $bias_core_m] \
        [fet XMDUM B B B B p {*}$a 2] ".ends pcore"] \n]
}

# ncore -- the bias cell's NMOS diode M1 from X down to Q1's collector A
# (a level shift that gives the start-up its sensing node X), and its
# dummies
proc netlist::ncore {} {
    global l2_unit_w l2_unit_l bias_core_m
    set a [list $l2_unit_w $l2_unit_l]
    return [join [list ".subckt ncore X A B" \
        [fet XM1 X X A B n {*}$a $bias_core_m] \
        [fet XMDUM B B B B n {*}$a 2] ".ends ncore"] \n]
}

# su_p -- start-up PMOS: the inverter's pull-up MIP2 and the switch MS on X
proc netlist::su_p {} {
    global pfet_unit_w pfet_unit_l
    set a [list $pfet_unit_w $pfet_unit_l]
    return [join [list ".subckt su_p S X EN1 EN2 B" \
        [fet XMIP2 EN2 EN1 S B p {*}$a 1] \
        [fet XMS X EN2 S B p {*}$a 1] \
        [fet XMDUM B B B B p {*}$a 2] ".ends su_p"] \n]
}

# su_n -- start-up NMOS: the inverter's pull-down MIN2 (EN1 to EN2)
proc netlist::su_n {} {
    global nfet_unit_w nfet_unit_l
    set a [list $nfet_unit_w $nfet_unit_l]
    return [join [list ".subckt su_n VSS EN2 EN1 B" \
        [fet XMIN2 EN2 EN1 VSS B n {*}$a 1] \
        [fet XMDUM B B B B n {*}$a 2] ".ends su_n"] \n]
}

# su_long -- the start-up's weak pull-up MIP: plong_nser long fingers in
# series from S to D, gates joined
proc netlist::su_long {} {
    global plong_w plong_l plong_nser
    set lines [list ".subckt su_long S G D B"]
    for {set k 1} {$k <= $plong_nser} {incr k} {
        set s [expr {$k == 1 ? "S" : "m[expr {$k - 1}]"}]
        set d [expr {$k == $plong_nser ? "D" : "m$k"}]
        lappend lines [fet XMIP$k $d G $s B p $plong_w $plong_l 1]
    }
    lappend lines ".ends su_long"
    return [join $lines \n]
}

# npn1 -- one npn13G2, single emitter, in its own p-tap ring (SUB). The
# emitter is the drawn leaf's (layout/leaf/npn13g2.mag), the kit's one size
# for npn13G2: le 0.9 um, we 0.07 um, Nx 1. Self-heating off, as in qarray
# (the bias cell's start-up sense QS is one).
proc netlist::npn1 {} {
    set le 0.9; set we 0.07
    return [join [list \
        ".subckt npn1 C B E SUB" \
        "XQ1 C B E SUB npn13G2 Nx=1 le=[um $le] we=[um $we] selft=0" \
        ".ends npn1"] \n]
}

# qarray -- the delta-VBE transistors: Q1 one npn13G2, diode connected on A,
# emitter on VSS; Q2 bias_n of them, bases on A, collectors C2, emitters E2
# (the top of R_P); rings on VSS; the end dummies with every terminal on
# VSS, as drawn.
proc netlist::qarray {} {
    global bias_n qarray_ndummy
    # selft=0: no self-heating. At some 10 nA a device it heats by about
    # 1 mK, and with it on ngspice stopped clock-bench runs ("timestep too
    # small", a NaN in the temperature limiting function) on these devices
    set npn "npn13G2 Nx=1 le=[um 0.9] we=[um 0.07] selft=0"
    return [join [list ".subckt qarray A C2 E2 VSS" \
        "XQ1 A A VSS VSS $npn" \
        "XQ2 C2 A E2 VSS $npn m=$bias_n" \
        "XQDUM VSS VSS VSS VSS $npn m=$qarray_ndummy" \
        ".ends qarray"] \n]
}

# bias -- the delta-VBE current cell on VDDD: the PMOS mirror feeds Q1
# (diode, through the level-shift diode M1) and Q2's collectors (GP, the
# mirror's diode); Q2's bases sit on Q1's collector A and its emitters on
# R_P, so that I R_P = UT ln(N I1/I2); the DC start-up (MIP's current from
# VDDD against the sense npn QS's copy of Q1's current on EN1, an inverter,
# and MS, which pulls X up while the core is off) and the output leg IOUT.
# GP, the mirror's gate, is a port: the oscillator's current sources mirror
# it. Inner nets X A E2 EN1 EN2 are the
# probes. The instances are the rows of biasdev::parts, which the layout
# places too, in the order of their names; a row whose ports are not its
# sub-cell's, in its order, is an error.
proc netlist::bias {} {
    set rows {}
    foreach {inst cell ports} [biasdev::parts] {
        if {[llength $ports] % 3} { error "netlist::bias: $inst ($cell): ports are not PORT NET LAYER triples" }
        if {[info commands ::netlist::$cell] eq ""} { error "netlist::bias: $inst: no netlister for cell '$cell'" }
        if {![regexp -line {^\.subckt\s+\S+\s+(.*\S)\s*$} [::netlist::$cell] - want]} {
            error "netlist::bias: $inst: no .subckt line with ports from netlist::$cell"
        }
        set have [lmap {port net layer} $ports { set port }]
        if {$have ne $want} { error "netlist::bias: $inst ($cell): ports '$have', the subckt's are '$want'" }
        if {[dict exists $rows $inst]} { error "netlist::bias: instance $inst given twice" }
        dict set rows $inst "$inst [lmap {port net layer} $ports { set net }] $cell"
    }
    set lines [list ".subckt bias IOUT VDDD VSS GP"]
    foreach inst [lsort -dictionary [dict keys $rows]] { lappend lines [dict get $rows $inst] }
    lappend lines ".ends bias"
    return [join $lines \n]
}
