# passives.tcl: sizing block of the passive leaves (an rhigh segment, a
# cap_cmim unit) and the timing capacitor ctime (tt, 27 C). Sourced by
# sizing/sizing.tcl.

namespace eval size::passives {}

# --- given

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
# cap_cmim: 1.5 fF/um2 (F1) and the extraction's 40 aF/um of edge.
set cmim_ca 1.5e-15
set cmim_cp 40e-18

# Timing capacitor (F1): one capacitor charged by I to I R_TH and reset, a
# toggle halving the rate, so fchop = 1 / (2 R_TH C) with the reset time
# left out. The trim search aims at 94.1 kHz. R_TH = 3 Mohm puts the
# threshold I R_TH at 0.3 V at tt and, against the capacitor's area, near
# the least total area (resistor area grows with R_TH, capacitor area falls).
set osc_f_khz 94.1
set osc_rth_ohm 3.0e6
set ctime_cols 8

# --- leaves

proc size::passives::leaves {dir} {
    global cmim_unit_w rhigh_unit_w rhigh_unit_l
    assert_cmim $dir cmim_unit $cmim_unit_w
    # the rhigh body runs along y: its y extent is L, its x extent W
    assert_leaf $dir rhigh_unit xpolyres 1 $rhigh_unit_l $rhigh_unit_w
}

# rseg_ohm -- one rhigh segment at tt, 27 C, heads included (ohm); the bias
# block's PTAT string is made of these.
proc size::passives::rseg_ohm {} {
    global rhigh_rsh rhigh_unit_l rhigh_unit_w rhigh_dw rhigh_rhead
    return [expr {$rhigh_rsh * $rhigh_unit_l / ($rhigh_unit_w - $rhigh_dw) + 2.0 * $rhigh_rhead}]
}

# --- steps

# units -- the passive leaves and the resistance of one rhigh segment
proc size::passives::units {opt sized} {
    global rhigh_unit_w rhigh_unit_l cmim_unit_w
    return [list \
        [list rhigh_unit_w $rhigh_unit_w rhigh_unit_l $rhigh_unit_l cmim_unit_w $cmim_unit_w] \
        [list rhigh_seg_kohm [expr {[rseg_ohm] * 1e-3}]]]
}

# ctime -- the timing capacitor
proc size::passives::ctime {opt sized} {
    global osc_f_khz osc_rth_ohm ctime_cols cmim_ca cmim_cp cmim_unit_w
    # Units for C = 1 / (2 f R_TH), in rows of ctime_cols.
    set c_target [expr {1.0 / (2.0 * $osc_f_khz * 1e3 * $osc_rth_ohm)}]
    set c_unit [expr {$cmim_ca * $cmim_unit_w ** 2 + $cmim_cp * 4.0 * $cmim_unit_w}]
    set ctime_rows [expr {int(ceil($c_target / $c_unit / $ctime_cols))}]
    set c_time [expr {$ctime_cols * $ctime_rows * $c_unit}]
    set f_untrimmed [expr {1.0 / (2.0 * $osc_rth_ohm * $c_time)}]
    return [list \
        [list ctime_cols $ctime_cols ctime_rows $ctime_rows] \
        [list ctime_target_pf [expr {$c_target * 1e12}] \
              ctime_units [expr {$ctime_cols * $ctime_rows}] \
              ctime_pf [expr {$c_time * 1e12}] \
              fchop_untrimmed_khz [expr {$f_untrimmed * 1e-3}]]]
}
