# clock.tcl: sizing block of the two-phase non-overlapping clock generator:
# the current that starves each delay stage, the predicted non-overlap at
# every corner and temperature, the drivers and the gate load they are sized
# for, and the block's supply current. Sourced by sizing/sizing.tcl after
# oscillator.tcl, whose long inverters and dead-time constants it shares.
#
# The circuit (the plan, section 1 item 4; doc/clock.md): phase 1 of the
# oscillator, PH1, and its complement enter two NOR gates cross-coupled
# through a delay stage each: A1 = NOR(not PH1, D2), A2 = NOR(PH1, D1). Each
# phase's drive P (NMOS gates) and PB (PMOS gates) follows A through two or
# three unit inverters. Each delay stage is a current-starved inverter: when
# P falls, a mirror leg of the bias cell's GP charges the node M, the gate of
# a long inverter (the oscillator's pfet_long and nfet_long); D falls when M
# passes the long inverter's threshold, and only then may the other phase's
# NOR rise. When P rises, a unit NMOS clears M at once. So each gap, on both
# edges, is the starved stage's delay t_d = C_M V_sw / I_s, and I_s follows
# the bias current: the fastest corner (highest current) gives the least gap.

namespace eval size::clock {}

# --- given

# The specification's least non-overlap (nonoverlap, 50 ns) and the margin
# the plan asks at the fastest corner (30 %).
set clk_nonoverlap_min_ns 50.0
set clk_margin 1.3
# Gate load of each of the four drives (P1, P1B, P2, P2B) until the input
# chopper and the demodulator are sized: four switch gates of about 25 fF.
# The readout schematic stands it in with MOS gates (schematic/readout.tcl).
set clk_load_ff 100.0
# The drivers' C V f, at most the plan's share for the clock and switch
# drivers (section 3).
set clk_cv_max_ua 0.1
# Drivers: unit fingers, the PMOS twice the NMOS for equal edges.
set clk_drv_pm 2
set clk_drv_nm 1
# The starved node M: the long inverter's two gates below threshold over most
# of the ramp (the oscillator's osc_gate_off_frac of Cox W L), and the drains
# of the starved inverter's two unit fingers (about 2 fF each).
set clk_cm_drains 4e-15

# --- leaves

proc size::clock::leaves {dir} {
    global clk_margin clk_load_ff
    if {$clk_margin < 1.0} { error "clk_margin = $clk_margin: a margin below 1 aims under the limit" }
    if {$clk_load_ff <= 0} { error "clk_load_ff = $clk_load_ff: the drivers need a load" }
}

# --- helpers

# cm_f -- capacitance of the starved node M (F)
proc size::clock::cm_f {} {
    global osc_gate_off_frac cox_f_per_um2 plong_w plong_l nlong_w nlong_l clk_cm_drains
    return [expr {$osc_gate_off_frac * $cox_f_per_um2 * ($plong_w * $plong_l + $nlong_w * $nlong_l) \
        + $clk_cm_drains}]
}

# gap_s SIZED M RES TEMP_C -- predicted non-overlap (s) with M fingers of
# pfet_l2 starving each stage (2 fingers carry I), at res corner RES and
# TEMP_C: the ramp of M to the long inverter's threshold, taken as VDD / 2
proc size::clock::gap_s {sized m res temp_c} {
    global vdd_v
    set i [expr {[size::bias::ipred_at $sized $res $temp_c] * $m / 2.0}]
    return [expr {[cm_f] * $vdd_v / 2.0 / $i}]
}

# --- steps

# size -- the starving fingers, the predictions, the drivers' supply
proc size::clock::size {opt sized} {
    global clk_nonoverlap_min_ns clk_margin clk_load_ff clk_drv_pm clk_drv_nm \
        osc_corners osc_temps vdd_v clk_cv_max_ua cox_f_per_um2 nfet_unit_w nfet_unit_l

    # the fastest corner and temperature: the highest bias current
    set i_max 0.0
    dict for {corner spec} $osc_corners {
        lassign $spec res - -
        foreach t $osc_temps {
            set i [size::bias::ipred_at $sized $res $t]
            set i_max [expr {max($i_max, $i)}]
        }
    }
    # the most fingers that still leave the aim at the fastest point, even,
    # so that the two stages' legs interleave in halves
    set aim [expr {$clk_nonoverlap_min_ns * $clk_margin * 1e-9}]
    set m [expr {2 * int(floor(2.0 * [cm_f] * $vdd_v / 2.0 / ($aim * $i_max) / 2.0))}]
    if {$m < 2} { error "two fingers of starving current give less than [fmt [expr {$aim * 1e9}]] ns" }

    set figs {}
    set lo 1e9; set hi 0.0
    dict for {corner spec} $osc_corners {
        lassign $spec res - -
        foreach t $osc_temps {
            set g [gap_s $sized $m $res $t]
            set tag [temp_tag $t]
            lappend figs "nonoverlap_${corner}_${tag}c_ns" [expr {$g * 1e9}]
            set lo [expr {min($lo, $g)}]; set hi [expr {max($hi, $g)}]
        }
    }
    if {$lo < $aim * (1.0 - 1e-9)} {
        error "predicted non-overlap [fmt [expr {$lo * 1e9}]] ns under the aim [fmt [expr {$aim * 1e9}]] ns"
    }
    # the least half period the specification allows (130 kHz) and the part
    # of it the slowest gap leaves to each phase
    set t_half_min [expr {1.0 / (2.0 * 130e3)}]
    set left [expr {1.0 - $hi / $t_half_min}]

    # supply: each half period one stage charges M and two drives swing their
    # load, at the oscillator's aim; held to the budget's clock share
    set f [expr {[dict get $sized osc_f_aim_khz] * 1e3}]
    set idd [expr {(2.0 * [cm_f] + 4.0 * $clk_load_ff * 1e-15) * $vdd_v * $f}]
    if {$idd > $clk_cv_max_ua * 1e-6} {
        error "clock drivers draw [fmt [expr {$idd * 1e6}]] uA, over the budget's $clk_cv_max_ua uA"
    }

    # the readout schematic's stand-in for that load: unit fingers' gates,
    # at least the load in strong inversion
    set load_m [expr {int(ceil($clk_load_ff * 1e-15 / ($cox_f_per_um2 * $nfet_unit_w * $nfet_unit_l) - 1e-9))}]

    return [list \
        [list clk_starve_m $m clk_load_ff $clk_load_ff clk_load_m $load_m \
              clk_drv_pm $clk_drv_pm clk_drv_nm $clk_drv_nm] \
        [list clk_cm_ff [expr {[cm_f] * 1e15}] clk_aim_ns [expr {$aim * 1e9}] \
              clk_istarve_max_na [expr {$i_max * $m / 2.0 * 1e9}] \
              {*}$figs clk_nonoverlap_pred_min_ns [expr {$lo * 1e9}] \
              clk_nonoverlap_pred_max_ns [expr {$hi * 1e9}] \
              clk_phase_left_min_pct [expr {$left * 100.0}] clk_idd_ua [expr {$idd * 1e6}]]]
}
