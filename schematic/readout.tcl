# readout.tcl: netlister of the central block readout, listed with its
# schematic until its layout exists (the plan, section 5; design review R9).
# Sourced by schematic/netlist.tcl. Every port of the plan is here; blocks
# join it as they land.

# readout -- the readout cell: VDDA feeds only the preamplifier; VDDD the
# bias cell, the oscillator and the clock generator. The input chopper
# takes INP and INN to the pair's gates G1 G2; the preamplifier's outputs
# PO1 PO2 wait for the demodulator. The inner nets PH1 (phase 1), P1 P1B P2
# P2B (the chopper drives), IB (the bias cell's output leg, the
# preamplifier's reference), G1 G2 and PO1 PO2 are probed by the benches.
#
# Until the demodulator is built, its gates are stood in on each drive by
# unit fingers, so that each drive carries the clk_load_m fingers the
# clock's sizing states (clk_load_ff): NMOS on P1 and P2 beside the input
# chopper's switches, PMOS on P1B and P2B, sources and drains on the rail.
proc netlist::readout {} {
    global clk_load_m chop_sw_m nfet_unit_w nfet_unit_l pfet_unit_w pfet_unit_l
    # each phase's NMOS drive carries two of the chopper's switches
    set n_left [expr {$clk_load_m - 2 * $chop_sw_m}]
    if {$n_left < 1} { error "the chopper's switches ([expr {2 * $chop_sw_m}] fingers a phase) pass the drive's load of $clk_load_m" }
    set n [list n $nfet_unit_w $nfet_unit_l $n_left]
    set p [list p $pfet_unit_w $pfet_unit_l $clk_load_m]
    return [join [list {*}[trim_table] {*}[npn_table] ".param clk_load_m = $clk_load_m" \
        ".subckt readout VDDA VDDD VSS INP INN OUTP OUTN HOLD TRIM0 TRIM1 TRIM2 TRIMEN CLKOUT" \
        "X1 IB VDDD VSS GP bias" \
        "X2 VDDD VSS GP HOLD TRIM0 TRIM1 TRIM2 TRIMEN CLKOUT PH1 oscillator" \
        "X3 VDDD VSS GP PH1 P1 P1B P2 P2B clkgen" \
        "X4 VSS INP INN G1 G2 P1 P2 chopper" \
        "X5 VDDA VSS IB G1 G2 PO1 PO2 preamp" \
        [fet XLP1 VSS P1 VSS VSS {*}$n] [fet XLP2 VSS P2 VSS VSS {*}$n] \
        [fet XLP1B VDDD P1B VDDD VDDD {*}$p] [fet XLP2B VDDD P2B VDDD VDDD {*}$p] \
        ".ends readout"] \n]
}

# readout_blocks -- readout's wiring under another name, for the benches
# that run its blocks' extracted netlists: signoff gives a cell with no
# layout its schematic hierarchy, but the extracted netlist of each listed
# cell that a bench reaches through a subcircuit of its own
proc netlist::readout_blocks {} {
    set text [readout]
    set start [string first ".subckt readout " $text]
    if {$start < 0} { error "readout_blocks: no readout subcircuit in the netlister's text" }
    set text [string range $text $start end]
    regsub {^\.subckt readout } $text ".subckt readout_blocks " text
    if {![regsub {\n\.ends readout$} $text "\n.ends readout_blocks" text]} {
        error "readout_blocks: the readout subcircuit does not end as expected"
    }
    return $text
}

# npn_table -- how many start-up sense npns (the npn1 rows of the bias
# cell's table, biasdev::parts) the bias cell holds, as a .csparam line:
# the clock benches read the sense npn's VCE (its collector EN1) only when
# there is one, since a netlist without it has no EN1
proc netlist::npn_table {} {
    set n 0
    foreach {inst cell ports} [biasdev::parts] { if {$cell eq "npn1"} { incr n } }
    return [list ".csparam bias_qs_n = $n"]
}

# trim_table -- the benches' inputs from the sizing, as .csparam lines that
# their control scripts read: R_TH of each code in segments, the two codes
# the search measures, the frequency it aims at, and the input common mode
# V_CM
proc netlist::trim_table {} {
    set lines {}
    foreach name {osc_seg_c0 osc_seg_c1 osc_seg_c2 osc_seg_c3 osc_seg_c4 osc_seg_c5 osc_seg_c6
                  osc_seg_c7 osc_search_a osc_search_b osc_f_aim_khz chop_vcm_v} {
        lappend lines ".csparam $name = [set ::$name]"
    }
    # the sizing's code for each res and cap corner of the locked list
    foreach name [lsort [info globals osc_code_*_*]] {
        lappend lines ".csparam $name = [set ::$name]"
    }
    return $lines
}
