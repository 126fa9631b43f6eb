# preamp.tcl: sizing block of the preamplifier: the pair's type, area and
# current from the kit's noise, the devices, and at every corner and
# temperature the supply, the noise, the static gain A0 against 15 times
# the demodulator's planned gain, the CMFB loop's phase margin and the
# offset terms. Sourced by sizing/sizing.tcl after bias.tcl and
# oscillator.tcl, whose bias current and chopping frequency it follows.
#
# The circuit is in schematic/preamp_devices.tcl: an NMOS pair on a tail
# mirrored from the bias cell's current, NMOS cascodes and long PMOS loads
# (a telescopic stage, so that A0 is high), and a CMFB of two NMOS pairs
# that trims the loads. Every device carrying DC sits between the input
# chopper and the demodulator.

namespace eval size::preamp {}

# --- given

# Noise: the amplifier's share at sf_hot, white and folded 1/f with the
# loads, so that with the detector's 100 kohm and the switches' 15
# nV/rtHz the total stays at 70 of the limit's 80. The detector's
# resistance is the chopper's sizing's too.
set pre_vn_aim_nv 50.0
set pre_rdet_ohm 100e3

# The kit's .noise of one device of eight W 2 L 2 um fingers at 0.545 uA,
# sf, 85 C, 0.6 V below its rail (benches/noise_dev.sp, rerun by
# tests/test_sizing_preamp.py): gamma is the white drain-current noise at
# 1 MHz over 2 q I, n the slope factor from gm/ID, kf the input-referred
# 1/f power at 1 kHz times W L f (V2 um2). The lv PMOS has the kit's
# thermal-noise factor fnto 1.85, hence its gamma.
set pre_kit {
    n {gamma 0.966 n 1.305 kf 1.77e-10}
    p {gamma 1.69 n 1.47 kf 6.21e-10}
}

# The loads' and trims' share of the amplifier's white noise power, over
# the pair's, from a .noise summary of this preamplifier at sf_hot (the
# pair 41.0 nV/rtHz, the whole 54.4; doc/preamp.md).
set pre_load_frac 0.76

# Folded 1/f: at most this fraction of the pair's white noise power at the
# slowest chopping frequency, which sets the pair's area.
set pre_fold_max 0.10

# Devices: L 2 um fingers for the pair, the mirrors and the CMFB (nfet_l2),
# two of them in series for each cascode finger; two long PMOS fingers in
# series for the loads, the trims and the diodes (pfet_long), for a high
# output resistance. The cascodes' series fingers doubled A0 at the hot
# corners (471 to 777 at ff_hot, 85 C, .ac of the schematic), where one
# finger left it under 15 G.
# Tail: pre_tail_ratio times the bias current, from pre_mr_m reference
# fingers; the VBP leg and each CMFB tail take one finger (half the bias
# current). A ratio of 12 met the noise aim at sf_hot but put the outputs
# at VDDA at ss_cold, where the fixed loads' mirror error passed the trims'
# range (a .op probe of this preamplifier, doc/preamp.md), so 10 stands.
set pre_tail_ratio 10
set pre_mr_m 2
set pre_leg_m 1
set pre_cmfb_m 2
# Loads: fixed share 3 of the pair's 5 bias currents a side (pre_load_m over
# the VBP diode's pre_diode_m at half the bias current), the trims the rest
# at balance (pre_trim_m over the CM diode's pre_diode_m).
set pre_load_m 6
set pre_trim_m 4
set pre_diode_m 1
set pre_casc_m 8
# Output capacitors for the CMFB's phase margin while no integrating
# capacitor is on the outputs: cap_cmim units in an array of pre_cap_cols
# columns, about pre_cap_target_f a side. MiM, because a MOS capacitor's
# gate leaks: twelve nfet_l2 gates at 0.65 V conduct 37 nS at ff, 85 C
# (a .op of the kit), which took A0 there from about 800 to 334.
set pre_cap_target_f 0.74e-12
set pre_cap_cols 5

# Static gain: A0 = gm / (g_load + gds1 gds3 / gm3) with the Early voltages
# (V) of the pair's fingers, of the cascode's two fingers in series and of
# the series loads, fitted to .op runs of this preamplifier at tt, 27 C
# (gds of the pair 0.66 uS at 0.52 uA, of the loads 7.7 nS at 0.40 uA) and
# to its A0 of 1087 there (a .ac run, doc/preamp.md).
set pre_ve_pair 0.79
set pre_ve_casc 5.1
set pre_ve_load 52.0

# The demodulator's gain G = gm T / C_int is planned so that its least over
# the corners, each at its own temperature as the chopped-gain row runs,
# keeps a 10 % margin over the row's 30 dB; A0 must be at least 15 G at
# every corner and temperature, since the outputs' conductance leaks the
# integrator.
set pre_gain_min_db 30.0
set pre_gain_margin 1.1
set pre_a0_over_g 15.0

# CMFB loop: two poles, the outputs (C out) and the CM node (the diode's
# gm over the gates on it). The outputs' capacitance beyond the MiM and the
# trims' and diode's gate fraction of Cox W L are fitted to the loop-break
# run of study/cmfb_loop.py at tt, 27 C (fu 369 kHz, 58.8 degrees).
set pre_cgs_frac 0.073
set pre_cout_par 0.52e-12

# Offset: the pair's and the loads' 3 sigma and what the integrator's leak
# leaves of them, from the threshold mismatch (A_VT, V um) of the kit's
# mismatch model. The input chopper's term is its own block's.
set pre_avt_n 3.9e-3   ;# sg13g2_lv_nmos_delvto_mm
set pre_avt_p 2.2e-3   ;# sg13g2_lv_pmos_delvto_mm

# Clock path on VDDD at ff_hot, 85 C, measured by bench clock_supply on the
# blocks' extracted netlists (CI of 46ad468), and the output stage's share.
set pre_clock_ff_ua 3.0786
set pre_out_ua 0.2
set pre_supply_aim_ua 3.6

# --- leaves

proc size::preamp::leaves {dir} {
    global l2_unit_w l2_unit_l plong_w plong_l pre_tail_ratio pre_mr_m pre_leg_m
    assert_leaf $dir nfet_l2 nmos 1 $l2_unit_w $l2_unit_l
    assert_leaf $dir pfet_long pmos 1 $plong_w $plong_l
    if {($pre_tail_ratio * $pre_mr_m) % 2} { error "pre_tail_ratio * pre_mr_m must be even: the tail's halves flank the pair" }
    if {$pre_tail_ratio < 4} { error "tail ratio $pre_tail_ratio is under 4: with the tail open, VDDA would keep more than a fifth of its current" }
}

# --- helpers

# ut T_C -- thermal voltage (V)
proc size::preamp::ut {temp_c} {
    global k_b q_e
    return [expr {$k_b * ($temp_c + 273.15) / $q_e}]
}

# white TYPE ID_A TEMP_C -- input-referred white noise of one device (V/rtHz),
# weak inversion: sqrt(gamma 2 q I) / gm, gm = I / (n UT)
proc size::preamp::white {type id temp_c} {
    global pre_kit q_e
    set gamma [dict get $pre_kit $type gamma]
    set n [dict get $pre_kit $type n]
    return [expr {sqrt($gamma * 2.0 * $q_e * $id) * $n * [ut $temp_c] / $id}]
}

# fold TYPE AREA F -- the 1/f noise power (V2/Hz) of one device of gate area
# AREA (um2) folded to baseband from the odd harmonics of F:
# sum over odd k of (8 / pi2) S(k F) / k2 = 0.8526 kf / (AREA F)
proc size::preamp::fold {type area f} {
    global pre_kit
    return [expr {0.8526 * [dict get $pre_kit $type kf] / ($area * $f)}]
}

# pick PAIRS HOW -- the {tag value} of the greatest (HOW max) or least (min)
# value of the tag/value list PAIRS; the first of equal ones
proc size::preamp::pick {pairs how} {
    if {![llength $pairs] || [llength $pairs] % 2} { error "pick: '$pairs' is not a tag/value list" }
    if {$how ni {max min}} { error "pick: HOW is max or min, not '$how'" }
    lassign $pairs at best
    foreach {tag value} $pairs {
        if {![string is double -strict $value]} { error "pick: $tag has '$value', not a number" }
        if {($how eq "max" && $value > $best) || ($how eq "min" && $value < $best)} {
            set at $tag; set best $value
        }
    }
    return [list $at $best]
}

# --- steps

# size -- the pair's type and area, the devices, and every prediction at
# every corner and temperature
proc size::preamp::size {opt sized} {
    global pre_vn_aim_nv pre_load_frac pre_fold_max pre_tail_ratio pre_mr_m pre_leg_m \
        pre_cmfb_m pre_load_m pre_trim_m pre_diode_m pre_casc_m pre_cap_target_f pre_cap_cols \
        cmim_ca cmim_cp cmim_unit_w l2_unit_w l2_unit_l \
        plong_w plong_l pre_ve_pair pre_ve_casc pre_ve_load pre_gain_min_db \
        pre_gain_margin pre_a0_over_g pre_cgs_frac pre_cout_par pre_avt_n cox_f_per_um2 \
        pre_kit pre_avt_p pre_clock_ff_ua pre_out_ua pre_supply_aim_ua osc_corners osc_temps \
        cmim_scale_corner corners

    set figs {}

    # type: the current a device needs at sf_hot, 85 C for the pair's share
    # of the aim, white noise alone; the type needing less is taken
    set vn_pair_aim [expr {$pre_vn_aim_nv * 1e-9 / sqrt(1.0 + $pre_load_frac)}]
    set need {}
    foreach type {n p} {
        # white = sqrt(gamma 2 q / I) n UT, so I = gamma 2 q (n UT)^2 / vn^2
        set v1 [white $type 1e-6 85]
        set i [expr {1e-6 * ($v1 * sqrt(2.0) / $vn_pair_aim) ** 2}]
        dict set need $type $i
        lappend figs pre_need_${type}_ua [expr {$i * 1e6}]
    }
    set type [expr {[dict get $need n] <= [dict get $need p] ? "n" : "p"}]
    if {$type ne "n"} { error "the kit's .noise favours a PMOS pair; the tables draw an NMOS one" }

    # area: fingers a side so that the folded 1/f stays under pre_fold_max of
    # the white noise at the slowest chopping frequency, at sf_hot, 85 C
    set i_sf [size::bias::ipred_a $sized sf_hot]
    set id_sf [expr {$pre_tail_ratio * $i_sf / 2.0}]
    set f_min [expr {[dict get $sized fchop_pred_min_khz] * 1e3}]
    set unit [expr {$l2_unit_w * $l2_unit_l}]
    set s_w [expr {[white n $id_sf 85] ** 2}]
    set m_need [expr {[fold n $unit $f_min] / ($pre_fold_max * $s_w)}]
    set pair_m [expr {4 * int(ceil($m_need / 4.0))}]
    lappend figs pre_pair_m_need $m_need

    # output capacitors: whole rows of MiM units, at least the target
    set c_unit [expr {$cmim_ca * $cmim_unit_w ** 2 + $cmim_cp * 4.0 * $cmim_unit_w}]
    set cap_rows [expr {int(ceil($pre_cap_target_f / ($c_unit * $pre_cap_cols)))}]
    set c_mim [expr {$pre_cap_cols * $cap_rows * $c_unit}]
    lappend figs pre_cap_pf [expr {$c_mim * 1e12}]

    # every corner and temperature
    set i_tt [size::bias::ipred_a $sized tt]
    set gm_tt [expr {$pre_tail_ratio * $i_tt / 2.0 / ([dict get $pre_kit n n] * [ut 27])}]
    set f_tt [expr {[dict get $sized fchop_tt_27c_khz] * 1e3}]
    set ratio_nt [expr {double($pre_leg_m) / $pre_mr_m}]
    set legs [expr {$ratio_nt + 2.0 * $ratio_nt}]   ;# VBP leg and two CMFB tails
    # planned demodulator gain: G scales as gm / (f C_int) about tt, 27 C
    set rel {}
    dict for {corner spec} $osc_corners {
        lassign $spec res cap -
        foreach t $osc_temps {
            set i [size::bias::ipred_at $sized $res $t]
            set gm [expr {$pre_tail_ratio * $i / 2.0 / ([dict get $pre_kit n n] * [ut $t])}]
            set f [expr {[dict get $sized fchop_${corner}_[temp_tag $t]c_khz] * 1e3}]
            dict set rel $corner $t [expr {$gm / $gm_tt * $f_tt / $f / [dict get $cmim_scale_corner $cap]}]
        }
    }
    # the chopped-gain row holds at each corner's own temperature
    set rel_min [tcl::mathfunc::min {*}[lmap {c spec} $corners { dict get $rel $c [lindex $spec 1] }]]
    set g_tt [expr {10.0 ** ($pre_gain_min_db / 20.0) * $pre_gain_margin / $rel_min}]
    lappend figs pre_gain_plan_tt $g_tt

    set vns {}; set idds {}; set a0s {}; set pms {}
    set n_n [dict get $pre_kit n n]
    set area [expr {$pair_m * $unit}]
    dict for {corner spec} $osc_corners {
        lassign $spec res cap -
        foreach t $osc_temps {
            set tag "${corner}_[temp_tag $t]c"
            set u [ut $t]
            set i [size::bias::ipred_at $sized $res $t]
            set id [expr {$pre_tail_ratio * $i / 2.0}]
            set gm [expr {$id / ($n_n * $u)}]
            set f [expr {[dict get $sized fchop_${tag}_khz] * 1e3}]

            # supply on VDDA, and with an open tail
            set idda [expr {($pre_tail_ratio + $legs) * $i}]
            set iopen [expr {$legs * $i}]

            # noise: the pair's white, the loads' share, the pair's folded 1/f
            set vw [expr {sqrt(2.0) * [white n $id $t]}]
            set vamp [expr {sqrt($vw ** 2 * (1.0 + $pre_load_frac) + 2.0 * [fold n $area $f])}]

            # A0 = gm / (g_load + gds1 gds3 / gm3), the fit at tt
            set g_casc [expr {($id / $pre_ve_pair) * ($id / $pre_ve_casc) / $gm}]
            set g_load [expr {$id / $pre_ve_load}]
            set a0 [expr {$gm / ($g_casc + $g_load)}]
            set g [expr {$g_tt * [dict get $rel $corner $t]}]

            # CMFB: fu = gm_c (gm_trim / gm_cd) / C_out, p2 = gm_cd / C_cm
            set gm_c [expr {$ratio_nt * $i / 2.0 / ($n_n * $u)}]
            set i_cd [expr {$ratio_nt * $i}]
            set wl_cd [expr {$pre_diode_m * $plong_w / $plong_l / 2.0}]
            set gm_cd [expr {[size::preamp::pgm $i_cd $wl_cd $u]}]
            set c_out [expr {$c_mim * [dict get $cmim_scale_corner $cap] + $pre_cout_par}]
            set c_cm [expr {$pre_cgs_frac * $cox_f_per_um2 * $plong_w * $plong_l * 2 \
                * ($pre_diode_m + 2 * $pre_trim_m)}]
            set fu [expr {$gm_c * double($pre_trim_m) / $pre_diode_m / (2 * acos(-1) * $c_out)}]
            set p2 [expr {$gm_cd / (2 * acos(-1) * $c_cm)}]
            set pm [expr {90.0 - atan($fu / $p2) * 180.0 / acos(-1)}]

            lappend figs pre_idda_${tag}_ua [expr {$idda * 1e6}] \
                pre_iopen_${tag}_ua [expr {$iopen * 1e6}] \
                pre_gm_${tag}_us [expr {$gm * 1e6}] \
                pre_vn_white_${tag}_nv [expr {$vw * sqrt(1.0 + $pre_load_frac) * 1e9}] \
                pre_vn_amp_${tag}_nv [expr {$vamp * 1e9}] \
                pre_a0_${tag} $a0 pre_a0_need_${tag} [expr {$pre_a0_over_g * $g}] \
                pre_cmfb_pm_${tag}_deg $pm
            lappend vns $tag $vamp; lappend idds $tag $idda; lappend pms $tag $pm
            lappend a0s $tag [expr {$a0 / ($pre_a0_over_g * $g)}]
        }
    }
    lassign [pick $vns max] at v; lappend figs pre_vn_amp_worst_${at}_nv [expr {$v * 1e9}]
    lassign [pick $idds max] at v; lappend figs pre_idda_worst_${at}_ua [expr {$v * 1e6}]
    lassign [pick $a0s min] at v; lappend figs pre_a0_margin_worst_${at} $v
    lassign [pick $pms min] at v; lappend figs pre_cmfb_pm_worst_${at}_deg $v

    # supply at ff_hot, 85 C: VDDA, the reference current on VDDD (the bias
    # cell's output leg, which bench clock_supply leaves unloaded), the
    # measured clock path and the output stage
    set i_ff [expr {[size::bias::ipred_at $sized bcs 85] * 1e6}]
    set idda_ff [expr {($pre_tail_ratio + $legs) * $i_ff}]
    set total_ff [expr {$idda_ff + $i_ff + $pre_clock_ff_ua + $pre_out_ua}]
    lappend figs pre_supply_ff_hot_85c_ua $total_ff \
        pre_supply_over_aim_ua [expr {$total_ff - $pre_supply_aim_ua}] \
        pre_vn_over_aim_nv [expr {[dict get $figs pre_vn_amp_sf_hot_85c_nv] - $pre_vn_aim_nv}]

    # offset at tt, 27 C, 3 sigma: the pair's, and the fixed loads' referred
    # to the input by gm_load / gm (both chopped), and what the integrator's
    # leak leaves of their sum, Vos G / (4 A0)
    set vos_pair [expr {3.0 * $pre_avt_n * sqrt(2.0 / $area)}]
    set wl_load [expr {$pre_load_m * $plong_w / $plong_l / 2.0}]
    set area_load [expr {$pre_load_m * 2 * $plong_w * $plong_l}]
    set i_load [expr {double($pre_load_m) / $pre_diode_m * $ratio_nt * $i_tt}]
    set gm_load [pgm $i_load $wl_load [ut 27]]
    set vos_load [expr {3.0 * $pre_avt_p * sqrt(2.0 / $area_load) * $gm_load / $gm_tt}]
    set vos [expr {sqrt($vos_pair ** 2 + $vos_load ** 2)}]
    set a0_tt [dict get $figs pre_a0_tt_27c]
    lappend figs pre_vos_pair_3s_mv [expr {$vos_pair * 1e3}] \
        pre_vos_load_3s_mv [expr {$vos_load * 1e3}] \
        pre_vos_leak_3s_uv [expr {$vos * $g_tt / (4.0 * $a0_tt) * 1e6}]

    set params [list pre_pair_m $pair_m pre_casc_m $pre_casc_m pre_mr_m $pre_mr_m \
        pre_mt_m [expr {$pre_tail_ratio * $pre_mr_m}] pre_leg_m $pre_leg_m pre_cmfb_m $pre_cmfb_m \
        pre_load_m $pre_load_m pre_trim_m $pre_trim_m pre_diode_m $pre_diode_m pre_cap_cols $pre_cap_cols pre_cap_rows $cap_rows]
    return [list $params [list pre_pair_nmos 1 pre_tail_ratio $pre_tail_ratio pre_pair_m $pair_m \
        pre_pair_area_um2 $area {*}$figs]]
}

# pgm I_A WL UT -- gm of a PMOS (S) at I_A and W/L, EKV from weak into
# strong inversion, with the kit's slope factor and the pair sizing's
# mu Cox
proc size::preamp::pgm {i wl u} {
    global pre_kit mu_cox_p
    set n [dict get $pre_kit p n]
    set ic [expr {$i / (2.0 * $n * $mu_cox_p * $u ** 2 * $wl)}]
    return [expr {$i / ($n * $u) * 2.0 / (1.0 + sqrt(1.0 + 4.0 * $ic))}]
}
