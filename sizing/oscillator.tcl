namespace eval size::oscillator {}

# --- given

# The chopping frequency the trim search aims at: the geometric centre of
# the window left after trim at 27 C (the plan, F1).
set osc_f_khz 94.1
# Nominal R_TH: I R_TH is 0.3 V at tt, low enough for the PMOS-input
# comparator's tail to keep 0.2 V across it with the top code at ss_cold.
set osc_rth_ohm 3.0e6
# Trim (the plan, F1; design review R5, R14): 3 bits, codes 0 to 7, a bit at
# 1 bypasses its section, so code 0 is the top (about 1.5 R_TH nominal) and
# code 7 the bottom (about 0.6); adjacent codes at most 1.2 apart.
set osc_trim_bits 3
set osc_trim_bottom 0.6
set osc_trim_top 1.5
set osc_trim_step_max 1.2
# The search measures two codes at 27 C, fits T_half = k R(code) + t_d, and
# picks the code nearest to the aim (benches/clock.sp); these two.
set osc_search_codes {2 5}
# rhigh over corners and temperature (the kit's rhigh model and its res
# corners; the plan, F1): sheet resistance per res corner, tc1 and tc2 from
# 27 C on body and heads alike.
set rhigh_rsh_corner {typ 1360.0 bcs 1020.0 wcs 1700.0}
set rhigh_tc1 -2300e-6
set rhigh_tc2 2.1e-6
# cap_cmim per cap corner: its area capacitance scales 0.9 (bcs) to 1.1
# (wcs); its tc is 3.6 ppm/K, left out.
set cmim_scale_corner {typ 1.0 bcs 0.9 wcs 1.1}
# Every corner of the locked specification: res, cap, its own temperature.
set osc_corners {tt {typ typ 27} ss_cold {wcs wcs -20} ff_hot {bcs bcs 85}
                 sf_hot {wcs bcs 85} fs_cold {bcs wcs -20}}
set osc_temps {-20 27 85}
# Currents, as fingers of pfet_l2 mirrored from the bias cell's M4 (2
# fingers carry I): charge leg and threshold leg I each; each comparator's
# tail and second-stage load I each. Cutting them was tried and gave up
# (doc/oscillator.md, supply).
set osc_charge_m 2
set osc_thresh_m 2
set osc_tail_m 2
set osc_load_m 2
set osc_pair_m 2
# Dead time, by hand: the first stage's output N2 falls by osc_vn2 as the
# input ramps past V_TH (a weak-inversion pair: gm = (tail / 2) / (n UT),
# charge gm S t^2 / 2 into C_N2), then the second stage's load charges N3,
# the long inverter's gates, to VDD / 2. Gate capacitance Cox W L (15.4
# fF/um2, the sg13_lv model's Cox; sizing/README.md); the long inverter's
# gates sit below threshold over most of that swing, where depletion in
# series with the oxide leaves about 0.4 of Cox W L.
set cox_f_per_um2 15.4e-15
set osc_vn2 0.3
set osc_cn2_drain 10e-15
set osc_gate_off_frac 0.4
set vdd_v 1.2
# Parasitic capacitance of each timing node: the comparator's input gate
# (half of Cox W L in weak inversion) and the drains of its steering and
# reset switches (about 2 fF each).
set osc_cin_frac 0.5
set osc_cnode_drains 4e-15
# The capacitors: two ctime arrays of cap_cmim units, ctime_cols a row.
set ctime_cols 8
# Long inverter leaves (pfet_long, nfet_long): W 0.5 L 10 um.
set nlong_w 0.5
set nlong_l 10.0

# --- leaves

proc size::oscillator::leaves {dir} {
    global nlong_w nlong_l osc_trim_bits osc_search_codes
    assert_leaf $dir nfet_long nmos 1 $nlong_w $nlong_l
    if {$osc_trim_bits != 3} { error "osc_trim_bits = $osc_trim_bits: the oscillator has TRIM0 to TRIM2" }
    foreach c $osc_search_codes {
        if {$c < 0 || $c > 7} { error "search code $c is not a 3-bit code" }
    }
}

# --- helpers

# rhigh_seg_at RES TEMP_C -- one long rhigh segment (R_TH's leaf) at res
# corner RES and TEMP_C
proc size::oscillator::rhigh_seg_at {res temp_c} {
    global rhigh_rsh_corner rhigh_long_l rhigh_long_w rhigh_dw rhigh_rend_ohm_um rhigh_tc1 rhigh_tc2
    set dt [expr {$temp_c - 27.0}]
    set tc [expr {1.0 + $rhigh_tc1 * $dt + $rhigh_tc2 * $dt ** 2}]
    set body [expr {[dict get $rhigh_rsh_corner $res] * $rhigh_long_l / ($rhigh_long_w - $rhigh_dw)}]
    return [expr {($body + 2.0 * $rhigh_rend_ohm_um / $rhigh_long_w) * $tc}]
}

# ladder N_NOM -- segments {r0 w0 w1 w2} of the trim ladder for a nominal
# R_TH of N_NOM segments (a real number): r0 at (or one segment under) the
# bottom fraction, the three sections summing to (or one over) the top,
# ordered so that every code's R falls as the code rises (w2 > w0 + w1,
# w1 > w0), the largest ratio of adjacent codes least.
proc size::oscillator::ladder {n_nom} {
    global osc_trim_bottom osc_trim_top
    set best {}
    set best_ratio 1e9
    set r0_hi [expr {int(round($osc_trim_bottom * $n_nom))}]
    set top_lo [expr {int(round($osc_trim_top * $n_nom))}]
    foreach r0 [list [expr {$r0_hi - 1}] $r0_hi] {
        foreach top [list $top_lo [expr {$top_lo + 1}]] {
            set sum [expr {$top - $r0}]
            for {set w0 1} {$w0 < $sum} {incr w0} {
                for {set w1 [expr {$w0 + 1}]} {$w0 + $w1 < $sum} {incr w1} {
                    set w2 [expr {$sum - $w0 - $w1}]
                    if {$w2 <= $w0 + $w1} continue
                    set ratio [max_step [list $r0 $w0 $w1 $w2]]
                    if {$ratio < $best_ratio - 1e-9} {
                        set best_ratio $ratio
                        set best [list $r0 $w0 $w1 $w2]
                    }
                }
            }
        }
    }
    if {$best eq ""} { error "no trim ladder for a nominal R_TH of [fmt $n_nom] segments" }
    return $best
}

# code_segments LADDER CODE -- R_TH of CODE in segments: a bit at 1 bypasses
# its section
proc size::oscillator::code_segments {ladder code} {
    lassign $ladder r0 w0 w1 w2
    set n $r0
    foreach w [list $w0 $w1 $w2] k {0 1 2} {
        if {!(($code >> $k) & 1)} { incr n $w }
    }
    return $n
}

# max_step LADDER -- the largest ratio of R between adjacent codes
proc size::oscillator::max_step {ladder} {
    set worst 1.0
    for {set c 0} {$c < 7} {incr c} {
        set hi [code_segments $ladder $c]
        set lo [code_segments $ladder [expr {$c + 1}]]
        if {$lo >= $hi} { return 1e9 }
        set worst [expr {max($worst, double($hi) / $lo)}]
    }
    return $worst
}

# dead_s I C_EFF TEMP_C -- the comparator's dead time (s) at bias current I,
# the charge leg's share of it into C_EFF, and TEMP_C
proc size::oscillator::dead_s {i c_eff temp_c} {
    global k_b q_e n_p osc_tail_m osc_load_m osc_charge_m cox_f_per_um2 osc_vn2 osc_cn2_drain \
        osc_gate_off_frac vdd_v nfet_unit_w nfet_unit_l plong_w plong_l nlong_w nlong_l
    set ut [expr {$k_b * ($temp_c + 273.15) / $q_e}]
    # currents scale with fingers against the bias cell's two
    set tail [expr {$i * $osc_tail_m / 2.0}]
    set load [expr {$i * $osc_load_m / 2.0}]
    set gm [expr {$tail / 2.0 / ($n_p * $ut)}]
    set slope [expr {$i * $osc_charge_m / 2.0 / $c_eff}]
    set cn2 [expr {$cox_f_per_um2 * $nfet_unit_w * $nfet_unit_l + $osc_cn2_drain}]
    set t1 [expr {sqrt(2.0 * $cn2 * $osc_vn2 / ($gm * $slope))}]
    set cn3 [expr {$osc_gate_off_frac * $cox_f_per_um2 * ($plong_w * $plong_l + $nlong_w * $nlong_l)}]
    set t2 [expr {$cn3 * $vdd_v / 2.0 / $load}]
    return [expr {$t1 + $t2}]
}

# --- steps

# size -- R_TH, its ladder, the capacitors, the predictions
proc size::oscillator::size {opt sized} {
    global osc_f_khz osc_rth_ohm osc_trim_bottom osc_trim_top osc_trim_step_max \
        osc_search_codes osc_corners osc_temps cmim_scale_corner ctime_cols \
        cmim_ca cmim_cp cmim_unit_w cox_f_per_um2 osc_cin_frac osc_cnode_drains \
        osc_pair_m l2_unit_w l2_unit_l osc_charge_m osc_thresh_m osc_tail_m osc_load_m \
        nlong_w nlong_l

    # R_TH: the nominal in segments, a real number, so that the span is
    # judged against the nominal and not a rounded one; then the ladder
    set rseg_tt [rhigh_seg_at typ 27.0]
    set n_nom [expr {$osc_rth_ohm / $rseg_tt}]
    set ladder [ladder $n_nom]
    lassign $ladder r0 w0 w1 w2
    set bottom [expr {double([code_segments $ladder 7]) / $n_nom}]
    set top [expr {double([code_segments $ladder 0]) / $n_nom}]
    set step [max_step $ladder]
    if {$step > $osc_trim_step_max} {
        error "trim ladder $ladder: adjacent codes differ by [fmt $step], more than $osc_trim_step_max"
    }
    if {$bottom > $osc_trim_bottom * 1.01 || $top < $osc_trim_top * 0.99} {
        error "trim ladder $ladder spans [fmt $bottom] to [fmt $top] of R_TH, not $osc_trim_bottom to $osc_trim_top"
    }

    # C: the half period at the aim, less the dead time, over R_TH nominal
    # and the ratio of the threshold leg to the charge leg; the dead time
    # depends on C through the ramp's slope, so iterate
    set i_tt [size::bias::ipred_at $sized typ 27.0]
    set c_unit [expr {$cmim_ca * $cmim_unit_w ** 2 + $cmim_cp * 4.0 * $cmim_unit_w}]
    set c_par [expr {$osc_cin_frac * $cox_f_per_um2 * $l2_unit_w * $l2_unit_l * $osc_pair_m + $osc_cnode_drains}]
    set r_nom [expr {$n_nom * $rseg_tt}]
    set t_half [expr {1.0 / (2.0 * $osc_f_khz * 1e3)}]
    set g [leg_ratio]
    set c_eff [expr {$t_half / ($g * $r_nom)}]
    for {set k 0} {$k < 20} {incr k} {
        set c_eff [expr {($t_half - [dead_s $i_tt $c_eff 27.0]) / ($g * $r_nom)}]
    }
    set c_target [expr {$c_eff - $c_par}]
    set ctime_rows [expr {max(1, int(round($c_target / $c_unit / $ctime_cols)))}]
    set c_mim [expr {$ctime_cols * $ctime_rows * $c_unit}]

    # predicted frequency per corner: the code the search picks at 27 C, then
    # that code at every temperature
    set figs {}
    set rc_codes {}
    set worst_lo 1e9; set worst_hi 0.0
    dict for {corner spec} $osc_corners {
        lassign $spec res cap -
        set c_c [expr {$c_mim * [dict get $cmim_scale_corner $cap] + $c_par}]
        set best {}; set best_err 1e9
        for {set code 0} {$code < 8} {incr code} {
            set f [f_at $sized $ladder $code $res $c_c 27.0]
            set err [expr {abs(log($f / ($osc_f_khz * 1e3)))}]
            if {$err < $best_err} { set best_err $err; set best $code }
        }
        lappend figs "osc_code_${corner}" $best
        # the same code by the corner's res and cap, for benches that know
        # their corner only by the kit's parameters
        set key "osc_code_${res}_${cap}"
        if {[dict exists $rc_codes $key] && [dict get $rc_codes $key] != $best} {
            error "corners with res $res and cap $cap want codes [dict get $rc_codes $key] and $best"
        }
        dict set rc_codes $key $best
        foreach t $osc_temps {
            set f [f_at $sized $ladder $best $res $c_c $t]
            set tag [temp_tag $t]
            lappend figs "fchop_${corner}_${tag}c_khz" [expr {$f * 1e-3}]
            set worst_lo [expr {min($worst_lo, $f)}]; set worst_hi [expr {max($worst_hi, $f)}]
        }
    }
    set i_ff [size::bias::ipred_a $sized ff_hot]
    # legs of I: charge, threshold, two tails, two loads
    set legs [expr {($osc_charge_m + $osc_thresh_m + 2 * $osc_tail_m + 2 * $osc_load_m) / 2.0}]
    set t_dead_tt [dead_s $i_tt $c_eff 27.0]
    # R_TH of each code in segments, for the clock bench's trim search
    set segs {}
    for {set code 0} {$code < 8} {incr code} { lappend segs "osc_seg_c$code" [code_segments $ladder $code] }

    return [list \
        [list osc_rth_r0 $r0 osc_rth_w0 $w0 osc_rth_w1 $w1 osc_rth_w2 $w2 \
              ctime_cols $ctime_cols ctime_rows $ctime_rows \
              osc_charge_m $osc_charge_m osc_thresh_m $osc_thresh_m osc_tail_m $osc_tail_m \
              osc_load_m $osc_load_m osc_pair_m $osc_pair_m nlong_w $nlong_w nlong_l $nlong_l \
              osc_search_a [lindex $osc_search_codes 0] osc_search_b [lindex $osc_search_codes 1] \
              osc_f_aim_khz $osc_f_khz {*}$segs {*}$rc_codes] \
        [list osc_rth_nominal_seg $n_nom osc_rth_nominal_kohm [expr {$r_nom * 1e-3}] \
              osc_trim_bottom [expr {$bottom}] osc_trim_top [expr {$top}] osc_trim_step_max $step \
              osc_dead_tt_us [expr {$t_dead_tt * 1e6}] osc_cpar_ff [expr {$c_par * 1e15}] \
              ctime_target_pf [expr {$c_target * 1e12}] ctime_units [expr {$ctime_cols * $ctime_rows}] \
              ctime_pf [expr {$c_mim * 1e12}] \
              fchop_untrimmed_khz [expr {1e-3 / (2.0 * $g * $r_nom * ($c_mim + $c_par) + 2.0 * $t_dead_tt)}] \
              {*}$figs fchop_pred_min_khz [expr {$worst_lo * 1e-3}] fchop_pred_max_khz [expr {$worst_hi * 1e-3}] \
              osc_legs $legs osc_idd_ff_hot_ua [expr {$legs * $i_ff * 1e6}]]]
}

# f_at SIZED LADDER CODE RES C_EFF TEMP_C -- predicted chopping frequency (Hz)
proc size::oscillator::f_at {sized ladder code res c_eff temp_c} {
    set r [expr {[code_segments $ladder $code] * [rhigh_seg_at $res $temp_c]}]
    set i [size::bias::ipred_at $sized $res $temp_c]
    return [expr {1.0 / (2.0 * ([leg_ratio] * $r * $c_eff + [dead_s $i $c_eff $temp_c]))}]
}

# leg_ratio -- the threshold leg's current over the charge leg's: the half
# period is C V_TH / I_charge = leg_ratio R_TH C
proc size::oscillator::leg_ratio {} {
    global osc_thresh_m osc_charge_m
    return [expr {double($osc_thresh_m) / $osc_charge_m}]
}
