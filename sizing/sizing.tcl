# sizing.tcl: first hand sizing of the weak-inversion PMOS input pair and the
# detector primitive (tt, 27 C). Plain tclsh 8.6, no packages.
#
# Usage: tclsh sizing/sizing.tcl OUTDIR [--id-ua X] [--nf N] [--leaf-dir DIR]
#   Writes OUTDIR/params.tcl (set NAME VALUE) and OUTDIR/sizing.txt
#   (name = value, predicted figures), both or neither; errors go to stderr
#   with exit status 1.
#   --id-ua X     size at X uA a device instead of the plan's 0.5 uA (used by
#                 the tests to put IC just past its bound)
#   --nf N        hold the finger count a side at N instead of choosing it, as
#                 when a drawn pair is checked at another current
#   --leaf-dir D  read the drawn leaves from D instead of layout/leaf (tests)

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

# Passive leaves, one drawn size each (layout/leaf): an rhigh segment and a
# cap_cmim unit.
set rhigh_unit_w 0.5   ;# um, body width (Rhi.a least)
set rhigh_unit_l 10.0  ;# um, body length
set cmim_unit_w 5.0    ;# um, square MiM top plate

# rhigh, typical: 1360 ohm/sq (the plan, section 3, F1); the kit model takes
# 0.04 um off the drawn width; each head adds 1568 ohm, the rest of one
# ngspice look-up of a segment at tt (32.70 kohm; sizing/README.md).
set rhigh_rsh 1360.0
set rhigh_dw 0.04
set rhigh_rhead 1568.0
# Corners of the locked specification: sheet resistance of rhigh at its res
# corner (1020 bcs, 1700 wcs, F1), temperature, and rhigh's tc1 of
# -2300 ppm/K from 27 C (F1), for the bias current predicted at each corner.
set rhigh_rsh_corner {typ 1360.0 bcs 1020.0 wcs 1700.0}
set rhigh_tc1 -2300e-6
set corners {tt {typ 27} ss_cold {wcs -20} ff_hot {bcs 85} sf_hot {wcs 85} fs_cold {bcs -20}}
# cap_cmim: 1.5 fF/um2 (F1) and the extraction's 40 aF/um of edge.
set cmim_ca 1.5e-15
set cmim_cp 40e-18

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

# Tail mirror: the tail carries at least 4 times its reference leg, so an
# open tail takes I(VDDA) below 0.4 uA (the design review, R7). Fingers of
# pfet_unit; one dummy a row end.
set tail_ratio_min 4
set tail_nref 1
set tail_ndummy 1

# Timing capacitor (F1): one capacitor charged by I to I R_TH and reset, a
# toggle halving the rate, so fchop = 1 / (2 R_TH C) with the reset time
# left out. The trim search aims at 94.1 kHz. R_TH = 3 Mohm puts the
# threshold I R_TH at 0.3 V at tt and, against the capacitor's area, near
# the least total area (resistor area grows with R_TH, capacitor area falls).
set osc_f_khz 94.1
set osc_rth_ohm 3.0e6
set ctime_cols 8

# --- physics

set k_b 1.380649e-23
set q_e 1.602176634e-19
set temp_k 300.15   ;# 27 C, the tt row
# Thermal voltage kT/q sets the weak-inversion exponential.
set ut_v [expr {$k_b * $temp_k / $q_e}]

# mu*Cox of sg13_lv_pmos, 127 uA/V^2, from benches/pair_op.sp (tt, 27 C,
# bulk at source, VSD about 0.4 V, m = 8 units of 2.0/0.5): in the EKV
# interpolation gm/ID falls to half its weak-inversion plateau at IC = 2,
# which the sweep puts at ID = 14.14 uA on W/L = 32, so I_spec a square is
# 14.14 / 2 / 32 = 0.221 uA; divided by 2 n UT^2 with n = 1.3 that is
# 127 uA/V^2. (The model's Cox of 15.4 fF/um2 makes that a hole mobility of
# 82 cm2/Vs.) The pytest re-runs the sweep and compares I_spec.
set mu_cox_p 127.0e-6   ;# A/V^2

# --- procedures

proc fmt {x} { return [format %.6g $x] }

# Gate rectangles of LAYER in a leaf, each as {w l} in 5 nm units. The leaves
# use magscale 1 2 on the kit's 10 nm lambda, and draw gates with the length
# along x, so a rect's x extent is L and its y extent W.
proc leaf_gates {path layer} {
    if {[catch {open $path r} fh]} { error "cannot read leaf $path: $fh" }
    set text [read $fh]
    close $fh
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "leaf $path: expected magscale 1 2 (5 nm a unit)"
    }
    set in 0
    set gates {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set in [expr {$section eq $layer}]
        } elseif {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} \
                $line -> x1 y1 x2 y2]} {
            lappend gates [list [expr {$y2 - $y1}] [expr {$x2 - $x1}]]
        }
    }
    return $gates
}

# The equations must use the sizes the leaves are drawn with: COUNT gates of
# W x L um in LEAF.
proc assert_leaf {dir leaf layer count w_um l_um} {
    set gates [leaf_gates [file join $dir $leaf.mag] $layer]
    set want [list [expr {round($w_um / 0.005)}] [expr {round($l_um / 0.005)}]]
    set drawn {}
    foreach g $gates { lappend drawn "[expr {[lindex $g 0] * 0.005}] x [expr {[lindex $g 1] * 0.005}]" }
    if {[llength $gates] != $count} {
        error "leaf $leaf: $count $layer gate(s) of W $w_um x L $l_um um expected, drawn: [join $drawn {, }]"
    }
    foreach g $gates {
        if {$g ne $want} {
            error "leaf $leaf: sizing uses W $w_um x L $l_um um, drawn gates are [join $drawn {, }]"
        }
    }
}

# The square of a cap_cmim leaf: the union of its MiM top plate and contact
# field must be SIDE_UM square.
proc assert_cmim {dir leaf side_um} {
    if {[catch {open [file join $dir $leaf.mag] r} fh]} { error "cannot read leaf $leaf: $fh" }
    set text [read $fh]
    close $fh
    set in 0
    set xs {}; set ys {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set in [expr {$section in {mimcap mimcapcontact}}]
        } elseif {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend xs $x1 $x2; lappend ys $y1 $y2
        }
    }
    if {![llength $xs]} { error "leaf $leaf: no MiM drawn" }
    set w [expr {([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) * 0.005}]
    set h [expr {([tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]) * 0.005}]
    if {abs($w - $side_um) > 1e-9 || abs($h - $side_um) > 1e-9} {
        error "leaf $leaf: sizing uses a $side_um um square MiM, drawn [fmt $w] x [fmt $h] um"
    }
}

proc usage {} {
    return "usage: tclsh sizing/sizing.tcl OUTDIR \[--id-ua X\] \[--nf N\] \[--leaf-dir DIR\]"
}

proc parse_args {argv leaf_dir_default} {
    if {[llength $argv] < 1 || [string match --* [lindex $argv 0]]} {
        error "no output folder given\n[usage]"
    }
    set opt [dict create outdir [lindex $argv 0] id_ua {} nf {} leaf_dir $leaf_dir_default]
    foreach {key value} [lrange $argv 1 end] {
        if {$value eq ""} { error "option $key needs a value\n[usage]" }
        switch -- $key {
            --id-ua {
                if {![string is double -strict $value] || $value <= 0} {
                    error "--id-ua wants a positive current in uA, got '$value'"
                }
                dict set opt id_ua $value
            }
            --nf {
                if {![string is integer -strict $value] || $value <= 0} {
                    error "--nf wants a positive finger count, got '$value'"
                }
                dict set opt nf $value
            }
            --leaf-dir { dict set opt leaf_dir $value }
            default { error "unknown option '$key'\n[usage]" }
        }
    }
    return $opt
}

# Both files or neither: write temporaries beside the targets, then rename,
# so a failure never leaves one new file next to an old one.
proc write_outputs {dir files} {
    if {![file isdirectory $dir] && [catch {file mkdir $dir} err]} {
        error "cannot make output folder '$dir': $err"
    }
    if {![file writable $dir]} { error "output folder '$dir' is not writable" }
    set tmps {}
    try {
        dict for {name text} $files {
            set tmp [file join $dir .$name.[pid].tmp]
            lappend tmps $tmp
            set fh [open $tmp w]
            puts -nonewline $fh $text
            close $fh
        }
        foreach tmp $tmps name [dict keys $files] {
            file rename -force $tmp [file join $dir $name]
        }
    } on error {msg} {
        foreach tmp $tmps { file delete -force $tmp }
        error "cannot write to output folder '$dir': $msg"
    }
}

proc main {argv} {
    foreach v {pfet_unit_w pfet_unit_l nfet_unit_w nfet_unit_l pair_in_id_ua_plan
               n_p ic_max load_noise_frac pair_in_pattern pair_in_ndummy det_w det_l
               q_e ut_v mu_cox_p rhigh_unit_w rhigh_unit_l cmim_unit_w rhigh_rsh rhigh_dw
               rhigh_rhead cmim_ca cmim_cp bias_n bias_i_na rptat_ndummy tail_ratio_min
               tail_nref tail_ndummy osc_f_khz osc_rth_ohm ctime_cols l2_unit_w l2_unit_l
               bias_core_m plong_w plong_l rhigh_rsh_corner rhigh_tc1 corners k_b} { upvar #0 $v $v }

    set here [file dirname [file normalize [info script]]]
    set opt [parse_args $argv [file join $here .. layout leaf]]

    set leaf_dir [dict get $opt leaf_dir]
    assert_leaf $leaf_dir pfet_unit pmos 1 $pfet_unit_w $pfet_unit_l
    assert_leaf $leaf_dir nfet_unit nmos 1 $nfet_unit_w $nfet_unit_l
    assert_leaf $leaf_dir detector_fet nmos 2 $det_w $det_l
    assert_leaf $leaf_dir pfet_l2 pmos 1 $l2_unit_w $l2_unit_l
    assert_leaf $leaf_dir nfet_l2 nmos 1 $l2_unit_w $l2_unit_l
    assert_leaf $leaf_dir pfet_long pmos 1 $plong_w $plong_l
    if {$bias_core_m % 2} { error "bias_core_m = $bias_core_m: the core rows mirror about their centre, so it must be even" }
    assert_cmim $leaf_dir cmim_unit $cmim_unit_w
    # the rhigh body runs along y: its y extent is L, its x extent W
    assert_leaf $leaf_dir rhigh_unit xpolyres 1 $rhigh_unit_l $rhigh_unit_w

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

    set ic [expr {$id_a / ($ispec_sq * $unit_wl * $nf)}]
    if {$ic > $ic_max} {
        error "input pair not in weak inversion: IC = [fmt $ic] > [fmt $ic_max] at [fmt $id_ua] uA with $nf fingers a side"
    }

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

    # PTAT resistor: the least even count of segments (both ends of the
    # string on one side) nearest to R_P = UT ln(N) / I.
    set rseg [expr {$rhigh_rsh * $rhigh_unit_l / ($rhigh_unit_w - $rhigh_dw) + 2.0 * $rhigh_rhead}]
    set rp_target [expr {$ut_v * log($bias_n) / ($bias_i_na * 1e-9)}]
    set rptat_nseg [expr {2 * max(1, int(round($rp_target / $rseg / 2.0)))}]
    set rp [expr {$rptat_nseg * $rseg}]
    set ibias_na [expr {$ut_v * log($bias_n) / $rp * 1e9}]
    if {abs($ibias_na / $bias_i_na - 1.0) > 0.1} {
        error "PTAT string of $rptat_nseg segments gives [fmt $ibias_na] nA, more than 10 % from $bias_i_na nA"
    }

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

    # Tail mirror ratio.
    set tail_nout [expr {$tail_ratio_min * $tail_nref}]
    if {$tail_nout % 2} { incr tail_nout }
    if {$tail_nout < $tail_ratio_min * $tail_nref} {
        error "tail mirror $tail_nref:$tail_nout is under the 1:$tail_ratio_min of review R7"
    }

    # Timing capacitor: units for C = 1 / (2 f R_TH), in rows of ctime_cols.
    set c_target [expr {1.0 / (2.0 * $osc_f_khz * 1e3 * $osc_rth_ohm)}]
    set c_unit [expr {$cmim_ca * $cmim_unit_w ** 2 + $cmim_cp * 4.0 * $cmim_unit_w}]
    set ctime_rows [expr {int(ceil($c_target / $c_unit / $ctime_cols))}]
    set c_time [expr {$ctime_cols * $ctime_rows * $c_unit}]
    set f_untrimmed [expr {1.0 / (2.0 * $osc_rth_ohm * $c_time)}]

    set params [list \
        pfet_unit_w $pfet_unit_w pfet_unit_l $pfet_unit_l \
        nfet_unit_w $nfet_unit_w nfet_unit_l $nfet_unit_l \
        pair_in_nf $nf pair_in_ndummy $pair_in_ndummy pair_in_id_ua $id_ua \
        det_w $det_w det_l $det_l \
        rhigh_unit_w $rhigh_unit_w rhigh_unit_l $rhigh_unit_l cmim_unit_w $cmim_unit_w \
        rptat_nseg $rptat_nseg rptat_ndummy $rptat_ndummy \
        tail_nref $tail_nref tail_nout $tail_nout tail_ndummy $tail_ndummy \
        ctime_cols $ctime_cols ctime_rows $ctime_rows \
        l2_unit_w $l2_unit_w l2_unit_l $l2_unit_l bias_core_m $bias_core_m \
        plong_w $plong_w plong_l $plong_l bias_n $bias_n \
        qarray_ndummy $qarray_ndummy]
    set ptext "# generated by sizing/sizing.tcl: device sizes (um, uA); do not edit\n"
    foreach {name value} $params { append ptext "set $name [fmt $value]\n" }

    set figures [list \
        ut_mv [expr {$ut_v * 1e3}] n_p $n_p \
        mu_cox_p_ua_per_v2 [expr {$mu_cox_p * 1e6}] \
        ispec_sq_ua [expr {$ispec_sq * 1e6}] ic_max $ic_max \
        pair_in_id_ua $id_ua pair_in_nf $nf \
        pair_in_w_um [expr {$nf * $pfet_unit_w}] pair_in_l_um $pfet_unit_l \
        pair_ic $ic pair_gm_us [expr {$gm * 1e6}] pair_gmid_per_v [expr {$gm / $id_a}] \
        pair_vn_dev_nv [expr {$vn_dev * 1e9}] pair_vn_pair_nv [expr {$vn_pair * 1e9}] \
        load_noise_frac $load_noise_frac pair_vn_nv [expr {$vn * 1e9}] \
        rhigh_seg_kohm [expr {$rseg * 1e-3}] rptat_target_kohm [expr {$rp_target * 1e-3}] \
        rptat_nseg $rptat_nseg rptat_kohm [expr {$rp * 1e-3}] bias_i_na $ibias_na \
        tail_ratio [expr {double($tail_nout) / $tail_nref}] \
        ctime_target_pf [expr {$c_target * 1e12}] ctime_units [expr {$ctime_cols * $ctime_rows}] \
        ctime_pf [expr {$c_time * 1e12}] fchop_untrimmed_khz [expr {$f_untrimmed * 1e-3}] \
        {*}$ipred]
    set ftext "# generated by sizing/sizing.tcl: predicted figures, tt 27 C\n"
    foreach {name value} $figures { append ftext "$name = [fmt $value]\n" }

    write_outputs [dict get $opt outdir] [dict create params.tcl $ptext sizing.txt $ftext]
    puts -nonewline $ftext
}

if {[catch {main $argv} msg]} {
    puts stderr "sizing: $msg"
    exit 1
}
