# Netlisters of dautile: one proc a cell, each returning the SPICE subcircuit
# of that cell from the sizing parameters (build/params.tcl), so that no size
# is typed in two places. Usage: tclsh schematic/netlist.tcl BUILD CELL...
# writes BUILD/spice/CELL.spice for each CELL.

namespace eval netlist {}

# um -- a length in microns as a SPICE value
proc netlist::um {x} { return [format %gu $x] }

# fet -- one SPICE line of a MOS device: NAME D G S B, KIND p or n, leaf
# sizes W L (um) and M fingers in parallel
proc netlist::fet {name d g s b kind w l m} {
    return "$name $d $g $s $b sg13_lv_${kind}mos w=[um $w] l=[um $l] ng=1 m=$m"
}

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

# rptat -- the PTAT resistor: rhigh unit segments in series, one node
# between each pair, and the end dummies with both heads on the ring.
proc netlist::rptat {} {
    global rhigh_unit_w rhigh_unit_l rptat_nseg rptat_ndummy
    set w [um $rhigh_unit_w]; set l [um $rhigh_unit_l]
    set lines [list ".subckt rptat A B SUB"]
    for {set k 1} {$k <= $rptat_nseg} {incr k} {
        set a [expr {$k == 1 ? "A" : "n[expr {$k - 1}]"}]
        set b [expr {$k == $rptat_nseg ? "B" : "n$k"}]
        lappend lines "XR$k $a $b SUB rhigh w=$w l=$l m=1 b=0"
    }
    lappend lines "XRDUM SUB SUB SUB rhigh w=$w l=$l m=[expr {2 * $rptat_ndummy}] b=0"
    lappend lines ".ends rptat"
    return [join $lines \n]
}

# ctime -- the timing capacitor: its units in parallel, and the ring of
# dummies, shorted to the bottom plate as drawn.
proc netlist::ctime {} {
    global cmim_unit_w ctime_cols ctime_rows
    set w [um $cmim_unit_w]
    set ndum [expr {2 * ($ctime_cols + $ctime_rows) + 4}]
    return [join [list \
        ".subckt ctime CT CB SUB" \
        "XC CT CB cap_cmim w=$w l=$w m=[expr {$ctime_cols * $ctime_rows}]" \
        "XCDUM CB CB cap_cmim w=$w l=$w m=$ndum" \
        ".ends ctime"] \n]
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

# ncore -- the bias cell's NMOS pair M1 (diode) M2 and its dummies
proc netlist::ncore {} {
    global l2_unit_w l2_unit_l bias_core_m
    set a [list $l2_unit_w $l2_unit_l]
    return [join [list ".subckt ncore Q1 S2 GP X B" \
        [fet XM1 X X Q1 B n {*}$a $bias_core_m] \
        [fet XM2 GP X S2 B n {*}$a $bias_core_m] \
        [fet XMDUM B B B B n {*}$a 2] ".ends ncore"] \n]
}

# su_p -- start-up PMOS: second inverter pull-up and the switch on X
proc netlist::su_p {} {
    global pfet_unit_w pfet_unit_l
    set a [list $pfet_unit_w $pfet_unit_l]
    return [join [list ".subckt su_p S X EN1 EN2 B" \
        [fet XMIP2 EN2 EN1 S B p {*}$a 1] \
        [fet XMS X EN2 S B p {*}$a 1] \
        [fet XMDUM B B B B p {*}$a 2] ".ends su_p"] \n]
}

# su_n -- start-up NMOS: degenerated first pull-down, its diode, second
# inverter pull-down
proc netlist::su_n {} {
    global nfet_unit_w nfet_unit_l
    set a [list $nfet_unit_w $nfet_unit_l]
    return [join [list ".subckt su_n VSS EN2 X EN1 B" \
        [fet XMIN EN1 X M B n {*}$a 1] \
        [fet XMD M M VSS B n {*}$a 1] \
        [fet XMIN2 EN2 EN1 VSS B n {*}$a 1] \
        [fet XMDUM B B B B n {*}$a 2] ".ends su_n"] \n]
}

# su_long -- start-up sensing PMOS, one long finger
proc netlist::su_long {} {
    global plong_w plong_l
    return [join [list ".subckt su_long S G D B" \
        [fet XMIP D G S B p $plong_w $plong_l 1] ".ends su_long"] \n]
}

# npn1 -- one npn13G2, single emitter, in its own p-tap ring (SUB). The
# emitter is the drawn leaf's (layout/leaf/npn13g2.mag), the kit's one size
# for npn13G2: le 0.9 um, we 0.07 um, Nx 1.
proc netlist::npn1 {} {
    set le 0.9; set we 0.07
    return [join [list \
        ".subckt npn1 C B E SUB" \
        "XQ1 C B E SUB npn13G2 Nx=1 le=[um $le] we=[um $we]" \
        ".ends npn1"] \n]
}

# qarray -- the delta-VBE transistors, diode connected: Q1 one npn13G2, Q2
# bias_n of them, emitters and rings on VSS; the end dummies with every
# terminal on VSS, as drawn.
proc netlist::qarray {} {
    global bias_n qarray_ndummy
    set npn "npn13G2 Nx=1 le=[um 0.9] we=[um 0.07]"
    return [join [list ".subckt qarray Q1 Q2 VSS" \
        "XQ1 Q1 Q1 VSS VSS $npn" \
        "XQ2 Q2 Q2 VSS VSS $npn m=$bias_n" \
        "XQDUM VSS VSS VSS VSS $npn m=$qarray_ndummy" \
        ".ends qarray"] \n]
}

# bias -- the delta-VBE current cell on VDDD: PMOS mirror, NMOS pair, PTAT
# resistor, npn pair 1 : N, the DC start-up (an inverter pair sensing X) and
# the output leg IOUT. Inner nets X GP Q1 Q2 S2 EN1 EN2 are the probes.
proc netlist::bias {} {
    return [join [list ".subckt bias IOUT VDDD VSS" \
        "X1 VDDD X IOUT GP VDDD pcore" \
        "X2 Q1 S2 GP X VSS ncore" \
        "X3 VDDD X EN1 EN2 VDDD su_p" \
        "X4 VSS EN2 X EN1 VSS su_n" \
        "X5 GP X EN1 VDDD su_long" \
        "X6 S2 Q2 VSS rptat" \
        "X7 Q1 Q2 VSS qarray" \
        ".ends bias"] \n]
}

proc netlist::main {argv} {
    if {[llength $argv] < 2} {
        error "usage: tclsh schematic/netlist.tcl BUILD CELL..."
    }
    set build [lindex $argv 0]
    set params [file join $build params.tcl]
    if {![file readable $params]} {
        error "netlist: $params is missing; run the sizing first"
    }
    uplevel #0 [list source $params]
    file mkdir [file join $build spice]
    foreach cell [lrange $argv 1 end] {
        if {[info commands ::netlist::$cell] eq ""} {
            error "netlist: no netlister for cell '$cell'"
        }
        set text "* $cell: generated by schematic/netlist.tcl from $params; do not edit\n"
        append text [::netlist::$cell] \n
        set out [file join $build spice $cell.spice]
        set f [open $out.tmp w]
        puts -nonewline $f $text
        close $f
        file rename -force $out.tmp $out
    }
}

if {[info exists argv0] && [file tail $argv0] eq "netlist.tcl"} {
    if {[catch {netlist::main $argv} err]} {
        puts stderr $err
        exit 1
    }
}
