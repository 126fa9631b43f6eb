# bias.tcl: sizing block of the delta-VBE bias cell: the PTAT resistor, the
# bias current predicted at each corner, the npn array, the core devices and
# the start-up (tt, 27 C). Sourced by sizing/sizing.tcl after passives.tcl,
# whose rhigh segment the PTAT string is made of.

namespace eval size::bias {}

# --- given

# Corners of the locked specification: sheet resistance of rhigh at its res
# corner (1020 bcs, 1700 wcs, F1), temperature, and rhigh's tc1 of
# -2300 ppm/K from 27 C (F1), for the bias current predicted at each corner.
set rhigh_rsh_corner {typ 1360.0 bcs 1020.0 wcs 1700.0}
set rhigh_tc1 -2300e-6
set corners {tt {typ 27} ss_cold {wcs -20} ff_hot {bcs 85} sf_hot {wcs 85} fs_cold {bcs -20}}

# Bias cell: delta-VBE with 1:N emitters, I = UT ln(N) / R_P at 100 nA
# (the plan, section 1 item 4 and section 3). One dummy segment a string end.
set bias_n 8
set bias_i_na 100.0
set rptat_ndummy 1
# Core devices of the bias cell: L 2 um fingers (pfet_l2, nfet_l2), whose
# lower drain-induced barrier lowering keeps the two branch currents equal
# where the two sides sit at different drain voltages (0.5 um fingers gave
# 38 % more current than UT ln(N)/R_P at ff_hot, 2 um 21 %; sizing/README.md).
# Two fingers a device, in common-centroid rows.
set l2_unit_w 2.0
set l2_unit_l 2.0
set bias_core_m 2
# Start-up sensing PMOS: one long, weak finger (pfet_long).
set plong_w 0.5
set plong_l 10.0

# --- leaves

proc size::bias::leaves {dir} {
    global l2_unit_w l2_unit_l plong_w plong_l bias_core_m
    assert_leaf $dir pfet_l2 pmos 1 $l2_unit_w $l2_unit_l
    assert_leaf $dir nfet_l2 nmos 1 $l2_unit_w $l2_unit_l
    assert_leaf $dir pfet_long pmos 1 $plong_w $plong_l
    if {$bias_core_m % 2} { error "bias_core_m = $bias_core_m: the core rows mirror about their centre, so it must be even" }
}

# --- steps

# rptat -- the PTAT resistor and the bias current it sets at tt
proc size::bias::rptat {opt sized} {
    global ut_v bias_n bias_i_na rptat_ndummy
    # PTAT resistor: the least even count of segments (both ends of the
    # string on one side) nearest to R_P = UT ln(N) / I.
    set rseg [size::passives::rseg_ohm]
    set rp_target [expr {$ut_v * log($bias_n) / ($bias_i_na * 1e-9)}]
    set rptat_nseg [expr {2 * max(1, int(round($rp_target / $rseg / 2.0)))}]
    set rp [expr {$rptat_nseg * $rseg}]
    set ibias_na [expr {$ut_v * log($bias_n) / $rp * 1e9}]
    if {abs($ibias_na / $bias_i_na - 1.0) > 0.1} {
        error "PTAT string of $rptat_nseg segments gives [fmt $ibias_na] nA, more than 10 % from $bias_i_na nA"
    }
    return [list \
        [list rptat_nseg $rptat_nseg rptat_ndummy $rptat_ndummy] \
        [list rptat_target_kohm [expr {$rp_target * 1e-3}] \
              rptat_nseg $rptat_nseg rptat_kohm [expr {$rp * 1e-3}] bias_i_na $ibias_na]]
}

# core -- the core devices, the start-up, the npn array, and the bias
# current predicted at each corner from the PTAT string of step rptat
proc size::bias::core {opt sized} {
    global l2_unit_w l2_unit_l bias_core_m plong_w plong_l bias_n \
        k_b q_e rhigh_rsh rhigh_rsh_corner rhigh_tc1 corners
    set rp [expr {[dict get $sized rptat_nseg] * [size::passives::rseg_ohm]}]

    # Bias current at each corner: UT ln(N) / R_P, R_P scaled from its tt
    # value by the corner's sheet resistance and by tc1 from 27 C (heads too).
    set ipred {}
    dict for {corner ct} $corners {
        lassign $ct res temp_c
        set ut_c [expr {$k_b * ($temp_c + 273.15) / $q_e}]
        set rp_c [expr {$rp * [dict get $rhigh_rsh_corner $res] / $rhigh_rsh * (1.0 + $rhigh_tc1 * ($temp_c - 27.0))}]
        lappend ipred "ipred_${corner}_na" [expr {$ut_c * log($bias_n) / $rp_c * 1e9}]
    }

    # npn array: one row, Q1 in the middle with N/2 of Q2 on each side (a
    # common centroid), one dummy at each end; every npn13G2 sits in its own
    # p-tap ring (layout/cells/npn1.tcl), whose pSD must lie near its TRANS.
    if {$bias_n % 2} {
        error "bias_n = $bias_n: Q1 in the middle of a row needs an even N"
    }
    set qarray_ndummy 2

    return [list \
        [list l2_unit_w $l2_unit_w l2_unit_l $l2_unit_l bias_core_m $bias_core_m \
              plong_w $plong_w plong_l $plong_l bias_n $bias_n \
              qarray_ndummy $qarray_ndummy] \
        $ipred]
}
