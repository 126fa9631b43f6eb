# pair.tcl: sizing block of the weak-inversion PMOS input pair, the detector
# primitive and the tail mirror (tt, 27 C). Sourced by sizing/sizing.tcl.

namespace eval size::pair {}

# --- given: the drawn leaves and the budget (the plan, section 3)

# One drawn size a leaf; the sizing only chooses finger counts.
set pfet_unit_w 2.0   ;# um, sg13_lv_pmos finger
set pfet_unit_l 0.5
set nfet_unit_w 2.0   ;# um, sg13_lv_nmos finger
set nfet_unit_l 0.5

# Tail 1.0 uA at tt split over two devices.
set pair_in_id_ua_plan 0.5

# Slope factor: the plan's n of about 1.3. The bench's weak-inversion plateau
# of gm/ID (30.8 1/V at IC 0.003) gives 1.25; keeping 1.3 errs towards less
# gm and more noise.
set n_p 1.3

# IC bound: weak inversion for the most gm per current and the least noise
# per current; at 0.1 gm is 8 % below its weak-inversion limit.
set ic_max 0.1

# Noise of the loads and CMFB as a fraction of the pair's noise power. The
# plan's 43 nV/rtHz (0.5 uA a side, n 1.3, "loads +30 %") comes out only
# when the 30 % is added in power, so it is read that way.
set load_noise_frac 0.30

# A common-centroid row is A B B A repeated. A finger count a side that is a
# multiple of 4 fills whole ABBA groups in each of two half-rows as well, so
# the pair can also be drawn as two rows, ABBA.. over BAAB.., for a 2-D
# centroid.
set pair_in_pattern 4
# One dummy at each row end, so both end fingers of the pair see a
# neighbouring poly finger like the inner ones.
set pair_in_ndummy 1

# Detector primitive: the thesis's double-finger FET detector (Terahertz
# Circuits and Systems in CMOS, sections 3.1.4 and 3.1.5) uses 1 um wide
# fingers at its node's least length, where the channel is most resistive
# and most responsive; 0.13 um is the least drawn L of sg13_lv_nmos here.
set det_w 1.0
set det_l 0.13

# Tail mirror: the tail carries at least 4 times its reference leg, so an
# open tail takes I(VDDA) below 0.4 uA (the design review, R7). Fingers of
# pfet_unit; one dummy a row end.
set tail_ratio_min 4
set tail_nref 1
set tail_ndummy 1

# mu*Cox of sg13_lv_pmos, 127 uA/V^2, from benches/pair_op.sp (tt, 27 C,
# bulk at source, VSD about 0.4 V, m = 8 units of 2.0/0.5): in the EKV
# interpolation gm/ID falls to half its weak-inversion plateau at IC = 2,
# which the sweep puts at ID = 14.14 uA on W/L = 32, so I_spec a square is
# 14.14 / 2 / 32 = 0.221 uA; divided by 2 n UT^2 with n = 1.3 that is
# 127 uA/V^2. (The model's Cox of 15.4 fF/um2 makes that a hole mobility of
# 82 cm2/Vs.) The pytest re-runs the sweep and compares I_spec.
set mu_cox_p 127.0e-6   ;# A/V^2

# --- leaves

proc size::pair::leaves {dir} {
    global pfet_unit_w pfet_unit_l nfet_unit_w nfet_unit_l det_w det_l
    assert_leaf $dir pfet_unit pmos 1 $pfet_unit_w $pfet_unit_l
    assert_leaf $dir nfet_unit nmos 1 $nfet_unit_w $nfet_unit_l
    assert_leaf $dir detector_fet nmos 2 $det_w $det_l
}

# --- steps

# input -- the unit leaves, the input pair and the detector primitive
# noise ID_A UT_V NF -- the pair's inversion coefficient, gm and
# input-referred white noise (V/rtHz) at ID_A a device and thermal voltage
# UT_V with NF fingers a side: {ic gm vn_dev vn_pair vn}. The bias block's
# budget calls it at other corners, with mu Cox held at its tt, 27 C value.
proc size::pair::noise {id_a ut_v nf} {
    global n_p mu_cox_p pfet_unit_w pfet_unit_l q_e load_noise_frac
    # Specific current a square, EKV: I_spec = 2 n mu Cox UT^2; a device's
    # inversion coefficient is IC = ID / (I_spec W/L).
    set ispec_sq [expr {2.0 * $n_p * $mu_cox_p * $ut_v ** 2}]
    set ic [expr {$id_a / ($ispec_sq * $pfet_unit_w / $pfet_unit_l * $nf)}]

    # EKV gm, valid from weak into moderate inversion; weak-inversion limit
    # ID / (n UT), falling as 2 / (1 + sqrt(1 + 4 IC)).
    set gm [expr {$id_a / ($n_p * $ut_v) * 2.0 / (1.0 + sqrt(1.0 + 4.0 * $ic))}]

    # Input-referred white noise. In weak inversion the drain current noise
    # is shot noise 2 q ID, so a device gives sqrt(2 q ID) / gm; with the EKV
    # gm this reads a little high in moderate inversion, the safe side. The
    # two devices add in power, then the loads add their share of power.
    set vn_dev [expr {sqrt(2.0 * $q_e * $id_a) / $gm}]
    set vn_pair [expr {sqrt(2.0) * $vn_dev}]
    set vn [expr {sqrt(1.0 + $load_noise_frac) * $vn_pair}]
    return [list $ic $gm $vn_dev $vn_pair $vn]
}

proc size::pair::input {opt sized} {
    global pfet_unit_w pfet_unit_l nfet_unit_w nfet_unit_l pair_in_id_ua_plan \
        n_p ic_max load_noise_frac pair_in_pattern pair_in_ndummy det_w det_l \
        q_e ut_v mu_cox_p

    set id_ua [expr {[dict get $opt id_ua] eq "" ? $pair_in_id_ua_plan : [dict get $opt id_ua]}]
    set id_a [expr {$id_ua * 1e-6}]

    # Specific current a square, EKV: I_spec = 2 n mu Cox UT^2; a device's
    # inversion coefficient is IC = ID / (I_spec W/L).
    set ispec_sq [expr {2.0 * $n_p * $mu_cox_p * $ut_v ** 2}]
    set unit_wl [expr {$pfet_unit_w / $pfet_unit_l}]

    # Least count of units meeting the IC bound, then up to whole patterns.
    if {[dict get $opt nf] eq ""} {
        set nf_raw [expr {int(ceil($id_a / ($ic_max * $ispec_sq * $unit_wl)))}]
        set nf [expr {$pair_in_pattern * int(ceil(double($nf_raw) / $pair_in_pattern))}]
    } else {
        set nf [dict get $opt nf]
    }
    if {$nf % $pair_in_pattern != 0} {
        error "pair_in_nf = $nf is not a multiple of $pair_in_pattern: the ABBA common-centroid rows do not fill"
    }

    lassign [noise $id_a $ut_v $nf] ic gm vn_dev vn_pair vn
    if {$ic > $ic_max} {
        error "input pair not in weak inversion: IC = [fmt $ic] > [fmt $ic_max] at [fmt $id_ua] uA with $nf fingers a side"
    }

    set params [list \
        pfet_unit_w $pfet_unit_w pfet_unit_l $pfet_unit_l \
        nfet_unit_w $nfet_unit_w nfet_unit_l $nfet_unit_l \
        pair_in_nf $nf pair_in_ndummy $pair_in_ndummy pair_in_id_ua $id_ua \
        det_w $det_w det_l $det_l]
    set figures [list \
        n_p $n_p \
        mu_cox_p_ua_per_v2 [expr {$mu_cox_p * 1e6}] \
        ispec_sq_ua [expr {$ispec_sq * 1e6}] ic_max $ic_max \
        pair_in_id_ua $id_ua pair_in_nf $nf \
        pair_in_w_um [expr {$nf * $pfet_unit_w}] pair_in_l_um $pfet_unit_l \
        pair_ic $ic pair_gm_us [expr {$gm * 1e6}] pair_gmid_per_v [expr {$gm / $id_a}] \
        pair_vn_dev_nv [expr {$vn_dev * 1e9}] pair_vn_pair_nv [expr {$vn_pair * 1e9}] \
        load_noise_frac $load_noise_frac pair_vn_nv [expr {$vn * 1e9}]]
    return [list $params $figures]
}

# tail -- the tail mirror ratio
proc size::pair::tail {opt sized} {
    global tail_ratio_min tail_nref tail_ndummy
    set tail_nout [expr {$tail_ratio_min * $tail_nref}]
    if {$tail_nout % 2} { incr tail_nout }
    if {$tail_nout < $tail_ratio_min * $tail_nref} {
        error "tail mirror $tail_nref:$tail_nout is under the 1:$tail_ratio_min of review R7"
    }
    return [list \
        [list tail_nref $tail_nref tail_nout $tail_nout tail_ndummy $tail_ndummy] \
        [list tail_ratio [expr {double($tail_nout) / $tail_nref}]]]
}
