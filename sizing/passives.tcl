namespace eval size::passives {}

# --- given

# passive leaves (layout/leaf), resistor bodies along y
set rhigh_unit_w 0.5   ;# um, body width (Rhi.a least)
set rhigh_unit_l 10.0  ;# um, body length
set cmim_unit_w 5.0    ;# um, square MiM top plate
set rppd_unit_w 0.5    ;# Rppd.a least
set rppd_unit_l 20.0
# R_TH and R_P are strings of long segments, since each kit rhigh and rppd
# is an r3_cmc instance with a thermal node that the simulations pay for
# (tests/test_resistor_count.py holds readout to 40 of them). rhigh_long is
# 55.5 um so that R_TH's nominal is some 16.7 segments, for which whole
# sections span 0.6 to 1.5 in steps of at most 1.2; at 60 um no ladder does.
set rhigh_long_w 0.5
set rhigh_long_l 55.5
set rppd_long_w 0.5
set rppd_long_l 105.0

# rhigh (the kit's ngspice model of rhigh): 1360 ohm/sq typical (the plan,
# section 3, F1); the model narrows the drawn body twice by 0.04 um (weff,
# then xw); each end adds 80 ohm um / W. The one-device .op of
# benches/passives_op.sp gives the same for the long segment.
set rhigh_rsh 1360.0
set rhigh_dw 0.08
set rhigh_rend_ohm_um 80.0
# rppd (the kit's ngspice model of rppd and its res corners): 260 ohm/sq
# (234 bcs, 286 wcs), tc1 +170 ppm/K and tc2 +0.4 ppm/K2 from 27 C; the model
# widens the drawn body twice by 0.006 um (weff, then xw); each end adds
# 35 ohm um / W of contact resistance with its own tc1 of -950 ppm/K. One
# ngspice look-up of a W 0.5 L 20 um segment at tt gave 10.296 kohm at 27 C
# and 10.402 at 85 C (sizing/README.md); this sum gives the same.
set rppd_rsh_corner {typ 260.0 bcs 234.0 wcs 286.0}
set rppd_dw 0.012
set rppd_tc1 170e-6
set rppd_tc2 0.4e-6
set rppd_rend_ohm_um 35.0
set rppd_tc1_end -950e-6
# cap_cmim: 1.5 fF/um2 (F1) and the extraction's 40 aF/um of edge
set cmim_ca 1.5e-15
set cmim_cp 40e-18

# --- leaves

proc size::passives::leaves {dir} {
    global cmim_unit_w rhigh_unit_w rhigh_unit_l rppd_unit_w rppd_unit_l \
        rhigh_long_w rhigh_long_l rppd_long_w rppd_long_l
    assert_cmim $dir cmim_unit $cmim_unit_w
    # the resistor bodies run along y: their y extent is L, their x extent W
    assert_leaf $dir rhigh_unit xpolyres 1 $rhigh_unit_l $rhigh_unit_w
    assert_leaf $dir rppd_unit ppolyres 1 $rppd_unit_l $rppd_unit_w
    assert_leaf $dir rhigh_long xpolyres 1 $rhigh_long_l $rhigh_long_w
    assert_leaf $dir rppd_long ppolyres 1 $rppd_long_l $rppd_long_w
}

# rhigh_ohm W L -- one rhigh of body W x L um at tt, 27 C, ends included
proc size::passives::rhigh_ohm {w l} {
    global rhigh_rsh rhigh_dw rhigh_rend_ohm_um
    return [expr {$rhigh_rsh * $l / ($w - $rhigh_dw) + 2.0 * $rhigh_rend_ohm_um / $w}]
}

# rseg_ohm -- one rhigh unit segment at tt, 27 C
proc size::passives::rseg_ohm {} {
    global rhigh_unit_w rhigh_unit_l
    return [rhigh_ohm $rhigh_unit_w $rhigh_unit_l]
}

# rlong_ohm -- one long rhigh segment at tt, 27 C
proc size::passives::rlong_ohm {} {
    global rhigh_long_w rhigh_long_l
    return [rhigh_ohm $rhigh_long_w $rhigh_long_l]
}

# rppd_ohm W L RES TEMP_C -- one rppd of body W x L um at res corner RES
# (typ, bcs, wcs) and TEMP_C, ends included
proc size::passives::rppd_ohm {w l res temp_c} {
    global rppd_rsh_corner rppd_dw rppd_tc1 rppd_tc2 rppd_rend_ohm_um rppd_tc1_end
    if {![dict exists $rppd_rsh_corner $res]} { error "rppd: no sheet resistance for res corner '$res'" }
    set dt [expr {$temp_c - 27.0}]
    set body [expr {[dict get $rppd_rsh_corner $res] * $l / ($w + $rppd_dw) \
        * (1.0 + $rppd_tc1 * $dt + $rppd_tc2 * $dt ** 2)}]
    set ends [expr {2.0 * $rppd_rend_ohm_um / $w * (1.0 + $rppd_tc1_end * $dt)}]
    return [expr {$body + $ends}]
}

# rppd_seg_ohm RES TEMP_C -- one rppd unit segment
proc size::passives::rppd_seg_ohm {res temp_c} {
    global rppd_unit_w rppd_unit_l
    return [rppd_ohm $rppd_unit_w $rppd_unit_l $res $temp_c]
}

# rppd_long_ohm RES TEMP_C -- one long rppd segment, of which R_P is made
proc size::passives::rppd_long_ohm {res temp_c} {
    global rppd_long_w rppd_long_l
    return [rppd_ohm $rppd_long_w $rppd_long_l $res $temp_c]
}

# --- steps

# units -- the passive leaves and the resistance of each resistor leaf
proc size::passives::units {opt sized} {
    global rhigh_unit_w rhigh_unit_l cmim_unit_w rppd_unit_w rppd_unit_l \
        rhigh_long_w rhigh_long_l rppd_long_w rppd_long_l
    return [list \
        [list rhigh_unit_w $rhigh_unit_w rhigh_unit_l $rhigh_unit_l cmim_unit_w $cmim_unit_w \
              rppd_unit_w $rppd_unit_w rppd_unit_l $rppd_unit_l \
              rhigh_long_w $rhigh_long_w rhigh_long_l $rhigh_long_l \
              rppd_long_w $rppd_long_w rppd_long_l $rppd_long_l] \
        [list rhigh_seg_kohm [expr {[rseg_ohm] * 1e-3}] \
              rppd_seg_kohm [expr {[rppd_seg_ohm typ 27.0] * 1e-3}] \
              rhigh_long_kohm [expr {[rlong_ohm] * 1e-3}] \
              rppd_long_kohm [expr {[rppd_long_ohm typ 27.0] * 1e-3}]]]
}
