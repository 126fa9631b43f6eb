# preamp_devices.tcl: the device tables of the preamplifier's rows, read by
# both its netlister (schematic/preamp.tcl) and its layout cells
# (layout/cells/pre_*.tcl). A row is a list of DEVICE SOURCE DRAIN GATE
# FINGERS; a device may appear more than once (its fingers interleaved with
# another's), and the netlister joins its entries into one instance. The
# body is the row's supply. Needs build/params.tcl sourced first.
#
# The circuit: NMOS pair M1 M2 on the tail MT, NMOS cascodes M3 M4 (gates on
# VBP; two fingers in series, a on the pair, b on the output), PMOS loads
# M7 M8 (two long fingers in series, a on VDDA, b on the output) on VBP, and the CMFB trims M9 M10 on CM. The tail, the VBP leg MB1
# and the CMFB tails MCT mirror the bias cell's current in the diode MR. VBP
# is the diode MPB; the CMFB compares each output with VBP (MC1 MC2, MC3
# MC4) and returns the reference side's current through the diode MCD. The
# outputs' MiM capacitors (cell pre_cap) give the CMFB loop its phase margin.

namespace eval predev {}

# abba A B N -- N fingers a side of two devices A and B (lists of name,
# source, drain, gate) in a common-centroid order A B B A repeated
proc predev::abba {a b n} {
    if {$n % 2} { error "predev::abba: $n fingers a side do not fill A B B A groups" }
    set out {}
    for {set k 0} {$k < $n / 2} {incr k} {
        lappend out {*}$a 1 {*}$b 2 {*}$a 1
    }
    return $out
}

# n1 -- the tail mirror and the pair (nfet_l2), body VSS: the tail's halves
# on each side of the pair, the reference MR and the legs beside them
proc predev::n1 {} {
    global pre_mt_m pre_mr_m pre_leg_m pre_pair_m
    set h [expr {$pre_mt_m / 2}]
    return [list \
        MB1 VSS VBP IB $pre_leg_m \
        MT VSS TAIL IB $h \
        {*}[abba {M1 TAIL D1 G1} {M2 TAIL D2 G2} $pre_pair_m] \
        MT VSS TAIL IB $h \
        MR VSS IB IB $pre_mr_m]
}

# n2 -- the cascodes and the CMFB (nfet_l2), body VSS
proc predev::n2 {} {
    global pre_casc_m pre_cmfb_m pre_leg_m
    return [list \
        MCT1 VSS CS1 IB $pre_leg_m \
        MC1 CS1 VDDA PO1 $pre_cmfb_m  MC2 CS1 CM VBP $pre_cmfb_m \
        {*}[abba {M3a D1 M3m VBP} {M4a D2 M4m VBP} $pre_casc_m] \
        {*}[abba {M3b M3m PO1 VBP} {M4b M4m PO2 VBP} $pre_casc_m] \
        MC4 CS2 CM VBP $pre_cmfb_m  MC3 CS2 VDDA PO2 $pre_cmfb_m \
        MCT2 VSS CS2 IB $pre_leg_m]
}

# p1, p2 -- the loads M7 (side 1) and M8 (side 2) (pfet_long), body VDDA:
# a side's row each, in the same order, so that the two rows stack finger
# over finger
proc predev::p1 {} {
    global pre_load_m
    return [list M7a VDDA M7m VBP $pre_load_m  M7b M7m PO1 VBP $pre_load_m]
}
proc predev::p2 {} {
    global pre_load_m
    return [list M8a VDDA M8m VBP $pre_load_m  M8b M8m PO2 VBP $pre_load_m]
}

# p3, p4 -- the trims and the two PMOS diodes (pfet_long), body VDDA: the
# VBP diode MPB with M9 (side 1), the CM diode MCD with M10 (side 2)
proc predev::p3 {} {
    global pre_trim_m pre_diode_m
    return [list \
        MPBa VDDA MPBm VBP $pre_diode_m  MPBb MPBm VBP VBP $pre_diode_m \
        M9a VDDA M9m CM $pre_trim_m  M9b M9m PO1 CM $pre_trim_m]
}
proc predev::p4 {} {
    global pre_trim_m pre_diode_m
    return [list \
        MCDa VDDA MCDm CM $pre_diode_m  MCDb MCDm CM CM $pre_diode_m \
        M10a VDDA M10m CM $pre_trim_m  M10b M10m PO2 CM $pre_trim_m]
}
