# bias.tcl: sizing block of the delta-VBE bias cell: the PTAT resistor, the
# bias current predicted at each corner, the npn array, the core devices and
# the start-up (tt, 27 C), and the supply and noise budget that follows the
# bias current over the corners. Sourced by sizing/sizing.tcl after
# pair.tcl and passives.tcl, whose input pair the budget scales and whose
# rppd segment the PTAT string is made of.

namespace eval size::bias {}

# --- given

# Corners of the locked specification: res corner and temperature, for the
# bias current predicted at each corner from R_P's segments there.
set corners {tt {typ 27} ss_cold {wcs -20} ff_hot {bcs 85} sf_hot {wcs 85} fs_cold {bcs -20}}

# Bias cell: delta-VBE with 1:N emitters, I = UT ln(N) / R_P at 100 nA
# (the plan, section 1 item 4 and section 3). One dummy segment a string end.
set bias_n 8
set bias_i_na 100.0
set rptat_ndummy 1
# R_P is drawn in rppd, whose +/-10 % and +170 ppm/K spread far less than
# rhigh's +/-25 % and -2300 ppm/K (the plan, F7).
# Core devices of the bias cell: L 2 um fingers (pfet_l2, nfet_l2), whose
# lower drain-induced barrier lowering keeps the mirror's two branch
# currents equal where its sides sit at different drain voltages. Two
# fingers a device, in common-centroid rows. The mirror's error enters the
# current only through UT ln(N I1/I2): Q2's base is on Q1's collector, and
# no MOS pair sits in the loop (doc/bias.md, attempt 3).
set l2_unit_w 2.0
set l2_unit_l 2.0
set bias_core_m 2
# Start-up pull-up MIP: long, weak fingers (pfet_long) in series from VDDD
# to EN1, gates on X. Its current must stay well under the sense npn QS's
# copy of the bias current while the core runs (at ff_hot, 85 C X sits
# lowest, 0.66 V, and MIP is strongest), and over QS's while the core is
# off. With one finger EN2 stopped at 1.06 V at ff_hot, 85 C, MS half on;
# with four, EN1 sat at 17 mV or less at every corner and temperature and
# the cell started within 1.5 us of a 1 us ramp (probe decks of the bias
# cell's schematic, doc/bias.md, start-up).
set plong_w 0.5
set plong_l 10.0
set plong_nser 4

# Budget (the plan, section 3): what follows the bias current, at every
# corner and temperature. The VDDA preamplifier (tail, reference leg and
# CMFB) takes 1.3 uA at tt and follows I; the output stage keeps 0.2 uA.
# The clock path on VDDD is modelled as legs of I, a charge switched once
# a period, and the leakage of the logic's NMOS:
#   I_path = (bias legs + osc_legs) I + (Q_osc + Q_clk) f d / d_tt + n_off i_off
# The bias cell's legs are M3 and M4 (its output leg M5 is unloaded in
# readout); the start-up's sense current is left out (6 nA at tt, 27 C).
# Q_osc and Q_clk are the charge a period that the oscillator draws beyond
# its legs and that the clock generator draws, with its gate-load
# stand-ins, in bench clock_supply on the schematic at tt, 27 C, less the
# leakage there (doc/clock.md, supply). Most of it is crowbar current in
# the logic, which scales with the logic's drive d: the current of one
# pfet_unit at Vsg = Vsd = 0.6 V, the weaker side of each gate. n_off is
# half the NMOS unit fingers of osc_nu and clk_nu, off at any time, each
# leaking i_off at Vds 1.2 V. d and i_off per process and temperature are
# taken from the kit by benches/logic_op.sp (tests/test_logic_op.py reruns
# it); f is the oscillator's predicted frequency at the corner's code.
set budget_pre_tt_ua 1.3
set budget_out_ua 0.2
set budget_bias_legs 2
set budget_q_osc_pc 2.402
set budget_q_clk_pc 2.145
set budget_off_fingers 24
set budget_process {tt tt ss_cold ss ff_hot ff sf_hot sf fs_cold fs}
set budget_drive_ua {
    tt {-20 9.33011 27 9.83223 85 10.9226}
    ss {-20 5.93861 27 6.50776 85 7.56902}
    ff {-20 14.0113 27 14.3485 85 15.3819}
    sf {-20 11.5292 27 11.9583 85 13.0292}
    fs {-20 7.52367 27 8.06674 85 9.14947}
}
set budget_off_na {
    tt {-20 0.039619 27 0.580838 85 7.31711}
    ss {-20 0.00482018 27 0.0974165 85 1.67681}
    ff {-20 0.238888 27 2.68178 85 26.301}
    sf {-20 0.0139238 27 0.239966 85 3.52584}
    fs {-20 0.0974235 27 1.25004 85 13.895}
}
# Noise: the input pair at its tt current scaled by I, at the corner's own
# temperature, with the detector, two conducting input switches at 19
# nV/rtHz and folding of 1.13. This shot-noise estimate reads the kit's lv
# PMOS low (design review R17), so its figures are lower bounds
# (budget_vn_*_lb_nv) until the preamplifier's sizing takes them from the
# kit's .noise.
set budget_rdet_ohm 100e3
set budget_vn_sw_nv 19.0
set budget_fold 1.13

# --- leaves

proc size::bias::leaves {dir} {
    global l2_unit_w l2_unit_l plong_w plong_l bias_core_m plong_nser
    assert_leaf $dir pfet_l2 pmos 1 $l2_unit_w $l2_unit_l
    assert_leaf $dir nfet_l2 nmos 1 $l2_unit_w $l2_unit_l
    assert_leaf $dir pfet_long pmos 1 $plong_w $plong_l
    if {$bias_core_m % 2} { error "bias_core_m = $bias_core_m: the core rows mirror about their centre, so it must be even" }
    if {$plong_nser < 1} { error "plong_nser = $plong_nser: the start-up's sensing PMOS needs at least one finger" }
}

# rp_ohm NSEG RES TEMP_C -- the PTAT string of NSEG long rppd segments at
# res corner RES and TEMP_C
proc size::bias::rp_ohm {nseg res temp_c} {
    return [expr {$nseg * [size::passives::rppd_long_ohm $res $temp_c]}]
}

# ipred_at SIZED RES TEMP_C -- the bias current UT ln(N) / R_P (A) at res
# corner RES and TEMP_C
proc size::bias::ipred_at {sized res temp_c} {
    global k_b q_e bias_n
    set ut_c [expr {$k_b * ($temp_c + 273.15) / $q_e}]
    return [expr {$ut_c * log($bias_n) / [rp_ohm [dict get $sized rptat_nseg] $res $temp_c]}]
}

# ipred_a SIZED CORNER -- the bias current at CORNER, at its own temperature (A)
proc size::bias::ipred_a {sized corner} {
    global corners
    lassign [dict get $corners $corner] res temp_c
    return [ipred_at $sized $res $temp_c]
}

# --- steps

# rptat -- the PTAT resistor and the bias current it sets at tt
proc size::bias::rptat {opt sized} {
    global ut_v bias_n bias_i_na rptat_ndummy
    # PTAT resistor: the least even count of long segments (both ends of
    # the string on one side) nearest to R_P = UT ln(N) / I
    set rseg [size::passives::rppd_long_ohm typ 27.0]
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
    global l2_unit_w l2_unit_l bias_core_m plong_w plong_l plong_nser bias_n corners

    # Bias current at each corner: UT ln(N) / R_P, R_P of rppd segments at
    # the corner's sheet resistance and temperature.
    set ipred {}
    foreach corner [dict keys $corners] {
        lappend ipred "ipred_${corner}_na" [expr {[ipred_a $sized $corner] * 1e9}]
    }
    set spread [expr {[ipred_a $sized ff_hot] / [ipred_a $sized ss_cold]}]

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
              qarray_ndummy $qarray_ndummy plong_nser $plong_nser] \
        [list {*}$ipred ipred_spread $spread]]
}

# budget -- the supply of the clock path and of the whole block at every
# corner and temperature, the worst named, and the noise's lower bound at
# every corner. Every input is a given value above or a figure of an
# earlier step.
proc size::bias::budget {opt sized} {
    global budget_pre_tt_ua budget_out_ua budget_bias_legs budget_q_osc_pc budget_q_clk_pc \
        budget_off_fingers budget_process budget_drive_ua budget_off_na budget_rdet_ohm \
        budget_vn_sw_nv budget_fold corners k_b q_e
    set i_tt [ipred_a $sized tt]
    set legs [expr {$budget_bias_legs + [dict get $sized osc_legs]}]
    set q [expr {($budget_q_osc_pc + $budget_q_clk_pc) * 1e-12}]
    set d_tt [dict get $budget_drive_ua tt 27]
    set figs [list budget_bias_legs $budget_bias_legs budget_legs $legs \
        budget_q_osc_pc $budget_q_osc_pc budget_q_clk_pc $budget_q_clk_pc \
        budget_off_fingers $budget_off_fingers]
    set worst 0.0
    dict for {corner spec} $corners {
        lassign $spec res -
        set process [dict get $budget_process $corner]
        foreach temp_c {-20 27 85} {
            set tag [temp_tag $temp_c]
            set i [ipred_at $sized $res $temp_c]
            set f [expr {[dict get $sized fchop_${corner}_${tag}c_khz] * 1e3}]
            set d [dict get $budget_drive_ua $process $temp_c]
            set leak [expr {$budget_off_fingers * [dict get $budget_off_na $process $temp_c] * 1e-9}]
            set path [expr {$legs * $i + $q * $f * $d / $d_tt + $leak}]
            set idd [expr {$path + ($budget_pre_tt_ua * $i / $i_tt + $budget_out_ua) * 1e-6}]
            lappend figs budget_clkpath_${corner}_${tag}c_ua [expr {$path * 1e6}] \
                budget_idd_${corner}_${tag}c_ua [expr {$idd * 1e6}]
            if {$idd > $worst} { set worst $idd; set at "${corner}_${tag}c" }
        }
    }
    lappend figs budget_idd_worst_${at}_ua [expr {$worst * 1e6}]

    # noise lower bound: the pair at its tt current scaled by I, at each
    # corner's own temperature
    dict for {corner spec} $corners {
        lassign $spec res temp_c
        set temp_k [expr {$temp_c + 273.15}]
        set ut [expr {$k_b * $temp_k / $q_e}]
        set id [expr {[dict get $sized pair_in_id_ua] * 1e-6 * [ipred_a $sized $corner] / $i_tt}]
        lassign [size::pair::noise $id $ut [dict get $sized pair_in_nf]] - - - - vn_amp
        set vn_det [expr {sqrt(4.0 * $k_b * $temp_k * $budget_rdet_ohm)}]
        set vn_tot [expr {$budget_fold * sqrt($vn_det ** 2 + ($budget_vn_sw_nv * 1e-9) ** 2 + $vn_amp ** 2)}]
        lappend figs budget_vn_amp_${corner}_lb_nv [expr {$vn_amp * 1e9}] \
            budget_vn_total_${corner}_lb_nv [expr {$vn_tot * 1e9}]
    }
    return [list {} $figs]
}
