# chopper.tcl: sizing block of the input chopper: the input common mode
# V_CM that the preamplifier's tail needs, the switch fingers that keep the
# conducting pair's on-resistance and noise to their aim at every corner and
# temperature, and the offset its charge mismatch leaves. Sourced by
# sizing/sizing.tcl; its step runs after preamp::size, whose pair it reads.
#
# The circuit is in schematic/chopper.tcl: four nfet_unit switches of
# chop_sw_m fingers, bulk on VSS. On each phase two of them conduct in
# series with the detector, INP to one gate of the pair and INN to the
# other, both at V_CM.

namespace eval size::chopper {}

# --- given

# V_CM is the detector's DC level, a port condition of the block, on a 50 mV
# step. It must leave the preamplifier's tail (an nfet_l2 mirror in weak or
# moderate inversion) at least 5 UT of drain-source voltage where the pair's
# VGS is greatest: ss, -20 C, at the pair's current there.
set chop_vcm_step_v 0.05
set chop_tail_ut 5.0

# The pair device's VGS there, from the kit: a .op of one device of m
# nfet_l2 fingers in parallel, diode-connected at id_ua, bulk at 0, source
# at 5 UT (109.1 mV at -20 C) (benches/chopper_op.sp, rerun by
# tests/test_sizing_chopper.py). id_ua is five bias currents at ss_cold,
# -20 C; the sizing stops if the pair or its current moves off this point.
set chop_pair_op {corner ss_cold process ss temp_c -20 m 8 id_ua 0.3885 vgs_v 0.2613}

# One switch finger's on-resistance (kohm) at V_CM, per process and
# temperature: nfet_unit with its gate at 1.2 V, source and drain at
# chop_ron_vcm_v, bulk at 0, 1/gds of a DC .op (benches/chopper_op.sp,
# rerun at every entry by tests/test_sizing_chopper.py). The sizing stops
# if V_CM moves off the point the table was taken at.
set chop_ron_vcm_v 0.4
set chop_ron_kohm {
    tt {-20 1.28122 27 1.53912 85 1.91284}
    ss {-20 1.48880 27 1.77157 85 2.18051}
    ff {-20 1.13470 27 1.37262 85 1.71687}
    sf {-20 1.37716 27 1.64715 85 2.03808}
    fs {-20 1.20250 27 1.45017 85 1.80883}
}

# Aim: two conducting switches add at most 11 kohm at every corner and
# temperature, so that their thermal noise stays at 15 nV/rtHz or less at
# 85 C.
set chop_ron_max_kohm 11.0
set chop_vn_max_nv 15.0

# Offset: the kit's threshold mismatch of the lv NMOS, sigma(delvto) =
# A_VT / sqrt(m W L) (sg13g2_lv_nmos_delvto_mm in the kit's
# sg13g2_moslv_mismatch.lib, V um). Two switches' channel charges differ by
# Cox m W L dVT; the whole charge is counted, none of it split away to the
# gate side.
set chop_avt_n 3.9e-3

# --- leaves

proc size::chopper::leaves {dir} {
    global nfet_unit_w nfet_unit_l l2_unit_w l2_unit_l chop_vcm_step_v chop_tail_ut \
        chop_ron_max_kohm chop_vn_max_nv
    assert_leaf $dir nfet_unit nmos 1 $nfet_unit_w $nfet_unit_l
    assert_leaf $dir nfet_l2 nmos 1 $l2_unit_w $l2_unit_l
    foreach name {chop_vcm_step_v chop_tail_ut chop_ron_max_kohm chop_vn_max_nv} {
        set v [set $name]
        if {![string is double -strict $v] || $v <= 0} { error "$name = '$v': a positive number is needed" }
    }
}

# --- helpers

# ron_finger PROCESS TEMP_C -- one finger's on-resistance at V_CM (ohm)
proc size::chopper::ron_finger {process temp_c} {
    global chop_ron_kohm
    if {![dict exists $chop_ron_kohm $process $temp_c]} {
        error "chop_ron_kohm has no entry for $process at $temp_c C"
    }
    set r [dict get $chop_ron_kohm $process $temp_c]
    if {![string is double -strict $r] || $r <= 0} {
        error "chop_ron_kohm: '$r' at $process, $temp_c C is not a resistance"
    }
    return [expr {$r * 1e3}]
}

# vcm_v VGS UT -- the least multiple of the step that leaves the tail
# chop_tail_ut UT below a pair at VGS
proc size::chopper::vcm_v {vgs ut} {
    global chop_vcm_step_v chop_tail_ut
    set need [expr {$vgs + $chop_tail_ut * $ut}]
    return [expr {$chop_vcm_step_v * ceil($need / $chop_vcm_step_v - 1e-9)}]
}

# --- steps

# size -- V_CM, the switch fingers, the on-resistance and noise at every
# corner and temperature with the worst named, and the offset term
proc size::chopper::size {opt sized} {
    global chop_pair_op chop_ron_vcm_v chop_ron_max_kohm chop_vn_max_nv chop_avt_n chop_tail_ut \
        pre_tail_ratio pre_rdet_ohm corners budget_process osc_temps k_b q_e \
        nfet_unit_w nfet_unit_l cox_f_per_um2

    # V_CM from the pair's VGS at its worst point
    foreach key {corner process temp_c m id_ua vgs_v} {
        if {![dict exists $chop_pair_op $key]} { error "chop_pair_op has no $key" }
    }
    set corner [dict get $chop_pair_op corner]
    set t_op [dict get $chop_pair_op temp_c]
    if {![dict exists $corners $corner] || [dict get $budget_process $corner] ne [dict get $chop_pair_op process]} {
        error "chop_pair_op: corner $corner is not process [dict get $chop_pair_op process] of the locked list"
    }
    set res [lindex [dict get $corners $corner] 0]
    set id [expr {$pre_tail_ratio / 2.0 * [size::bias::ipred_at $sized $res $t_op]}]
    if {[dict get $sized pre_pair_m] != [dict get $chop_pair_op m]} {
        error "the pair has [dict get $sized pre_pair_m] fingers, chop_pair_op was taken with [dict get $chop_pair_op m]: retake it"
    }
    if {abs($id / ([dict get $chop_pair_op id_ua] * 1e-6) - 1.0) > 0.02} {
        error "the pair carries [fmt [expr {$id * 1e6}]] uA at $corner, $t_op C, chop_pair_op was taken at [dict get $chop_pair_op id_ua] uA: retake it"
    }
    set vgs [dict get $chop_pair_op vgs_v]
    set ut [expr {$k_b * ($t_op + 273.15) / $q_e}]
    set vcm [vcm_v $vgs $ut]
    if {abs($vcm - $chop_ron_vcm_v) > 1e-9} {
        error "V_CM is [fmt $vcm] V, chop_ron_kohm was taken at $chop_ron_vcm_v V: retake it"
    }

    # fingers: the least count whose conducting pair meets the aim everywhere
    set r_max 0.0
    dict for {c spec} $corners {
        foreach t $osc_temps {
            set r_max [expr {max($r_max, 2.0 * [ron_finger [dict get $budget_process $c] $t])}]
        }
    }
    set m [expr {int(ceil($r_max / ($chop_ron_max_kohm * 1e3) - 1e-9))}]
    set m [expr {max($m, 1)}]

    set figs {}
    set worst_r 0.0; set worst_vn 0.0
    dict for {c spec} $corners {
        foreach t $osc_temps {
            set tag "${c}_[temp_tag $t]c"
            set r [expr {2.0 * [ron_finger [dict get $budget_process $c] $t] / $m}]
            set vn [expr {sqrt(4.0 * $k_b * ($t + 273.15) * $r)}]
            lappend figs chop_ron_${tag}_kohm [expr {$r * 1e-3}] chop_vn_${tag}_nv [expr {$vn * 1e9}]
            if {$r > $worst_r} { set worst_r $r; set at_r $tag }
            if {$vn > $worst_vn} { set worst_vn $vn; set at_vn $tag }
        }
    }
    if {$worst_r > $chop_ron_max_kohm * 1e3 * (1.0 + 1e-9)} {
        error "two switches of $m fingers add [fmt [expr {$worst_r * 1e-3}]] kohm at $at_r, over $chop_ron_max_kohm"
    }
    if {$worst_vn > $chop_vn_max_nv * 1e-9 * (1.0 + 1e-9)} {
        error "two switches of $m fingers add [fmt [expr {$worst_vn * 1e9}]] nV/rtHz at $at_vn, over $chop_vn_max_nv"
    }

    # offset: two switches' channel charges differ by Cox m W L dVT, which
    # flows through the detector twice a period at the fastest clock
    set wl [expr {$m * $nfet_unit_w * $nfet_unit_l}]
    set dq [expr {$cox_f_per_um2 * $wl * sqrt(2.0) * $chop_avt_n / sqrt($wl)}]
    set f [expr {[dict get $sized fchop_pred_max_khz] * 1e3}]
    set vos3 [expr {3.0 * 2.0 * $f * $pre_rdet_ohm * $dq}]

    return [list [list chop_sw_m $m chop_vcm_v $vcm] \
        [list chop_pair_id_ua [expr {$id * 1e6}] chop_vgs_pair_v $vgs \
              chop_tail_min_mv [expr {$chop_tail_ut * $ut * 1e3}] \
              chop_vcm_need_v [expr {$vgs + $chop_tail_ut * $ut}] chop_vcm_v $vcm \
              chop_tail_vds_ut [expr {($vcm - $vgs) / $ut}] chop_sw_m $m \
              {*}$figs chop_ron_worst_${at_r}_kohm [expr {$worst_r * 1e-3}] \
              chop_vn_worst_${at_vn}_nv [expr {$worst_vn * 1e9}] \
              chop_dq_sigma_ac [expr {$dq * 1e18}] chop_vos_3s_uv [expr {$vos3 * 1e6}]]]
}
