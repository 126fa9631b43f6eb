# passives.tcl: sizing block of the passive leaves (an rhigh segment, an
# rppd segment, a cap_cmim unit) (tt, 27 C); the timing capacitors are the
# oscillator block's. Sourced by
# sizing/sizing.tcl.

namespace eval size::passives {}

# --- given

# Passive leaves, one drawn size each (layout/leaf): an rhigh segment, an
# rppd segment and a cap_cmim unit.
set rhigh_unit_w 0.5   ;# um, body width (Rhi.a least)
set rhigh_unit_l 10.0  ;# um, body length
set cmim_unit_w 5.0    ;# um, square MiM top plate
# rppd: 0.5 um is Rppd.a's least width; 20 um long, so that the bias cell's
# PTAT string of some 540 kohm takes about 50 segments in one row.
set rppd_unit_w 0.5
set rppd_unit_l 20.0

# rhigh, typical: 1360 ohm/sq (the plan, section 3, F1); the kit model takes
# 0.04 um off the drawn width; each head adds 1568 ohm, the rest of one
# ngspice look-up of a segment at tt (32.70 kohm), run by hand when the
# leaf was sized and not kept.
set rhigh_rsh 1360.0
set rhigh_dw 0.04
set rhigh_rhead 1568.0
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
# cap_cmim: 1.5 fF/um2 (F1) and the extraction's 40 aF/um of edge.
set cmim_ca 1.5e-15
set cmim_cp 40e-18

# --- leaves

proc size::passives::leaves {dir} {
    global cmim_unit_w rhigh_unit_w rhigh_unit_l rppd_unit_w rppd_unit_l
    assert_cmim $dir cmim_unit $cmim_unit_w
    # the resistor bodies run along y: their y extent is L, their x extent W
    assert_leaf $dir rhigh_unit xpolyres 1 $rhigh_unit_l $rhigh_unit_w
    assert_leaf $dir rppd_unit ppolyres 1 $rppd_unit_l $rppd_unit_w
}

# rseg_ohm -- one rhigh segment at tt, 27 C, heads included (ohm)
proc size::passives::rseg_ohm {} {
    global rhigh_rsh rhigh_unit_l rhigh_unit_w rhigh_dw rhigh_rhead
    return [expr {$rhigh_rsh * $rhigh_unit_l / ($rhigh_unit_w - $rhigh_dw) + 2.0 * $rhigh_rhead}]
}

# rppd_seg_ohm RES TEMP_C -- one rppd segment at the res corner RES (typ,
# bcs, wcs) and TEMP_C, ends included (ohm); the bias block's PTAT string
# is made of these.
proc size::passives::rppd_seg_ohm {res temp_c} {
    global rppd_rsh_corner rppd_unit_l rppd_unit_w rppd_dw rppd_tc1 rppd_tc2 \
        rppd_rend_ohm_um rppd_tc1_end
    if {![dict exists $rppd_rsh_corner $res]} { error "rppd: no sheet resistance for res corner '$res'" }
    set dt [expr {$temp_c - 27.0}]
    set body [expr {[dict get $rppd_rsh_corner $res] * $rppd_unit_l / ($rppd_unit_w + $rppd_dw) \
        * (1.0 + $rppd_tc1 * $dt + $rppd_tc2 * $dt ** 2)}]
    set ends [expr {2.0 * $rppd_rend_ohm_um / $rppd_unit_w * (1.0 + $rppd_tc1_end * $dt)}]
    return [expr {$body + $ends}]
}

# --- steps

# units -- the passive leaves and the resistance of one rhigh and one rppd
# segment
proc size::passives::units {opt sized} {
    global rhigh_unit_w rhigh_unit_l cmim_unit_w rppd_unit_w rppd_unit_l
    return [list \
        [list rhigh_unit_w $rhigh_unit_w rhigh_unit_l $rhigh_unit_l cmim_unit_w $cmim_unit_w \
              rppd_unit_w $rppd_unit_w rppd_unit_l $rppd_unit_l] \
        [list rhigh_seg_kohm [expr {[rseg_ohm] * 1e-3}] \
              rppd_seg_kohm [expr {[rppd_seg_ohm typ 27.0] * 1e-3}]]]
}
