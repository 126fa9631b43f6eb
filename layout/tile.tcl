namespace eval tile {
    # leaf pitches and offsets
    variable ring_edge_len 0.5   ;# guard-ring edge piece length
    variable ring_width 0.4      ;# guard-ring tap width (edge and corner)
    variable ring_m1_hi 0.33
    # W 2 um fingers: source strip, drain strip and gate contact centres (x)
    variable fet_x {
        pfet_unit {0.15 1.03 0.59}  nfet_unit {0.15 1.03 0.59}
        pfet_l2   {0.15 2.53 1.34}  nfet_l2   {0.15 2.53 1.34}
        pfet_long {0.15 10.53 5.34} nfet_long {0.15 10.53 5.34}
    }
    # tops of the source and drain strips and of the gate strip (y) of the
    # leaves that are not W 2 um fingers (those take fet_sd_top, fet_gate_top)
    variable fet_tops {
        pfet_long {0.48 1.25}  nfet_long {0.48 1.25}
    }
    variable fet_strip_w 0.16    ;# Metal1 strip width of a finger
    variable fet_strip_bot -0.5  ;# where the leaf's source and drain strips end
    variable fet_gate_top 2.75   ;# where the leaf's gate strip ends
    variable fet_sd_top 1.98     ;# top of the source and drain strips
    variable bus_w 0.3           ;# Metal2 bus width
    variable bus_pitch 0.6
    variable current ""          ;# the cell being built, set by tile::new_cell
}

# the procedures, one file a concern
# A lambda sources them, so that no loop variable is left behind in the
# caller's scope, where the cell scripts run.
apply {{dir} {
    foreach part {shapes views wiring rings fets arrays routing} {
        set path [file join $dir $part.tcl]
        if {![file readable $path]} { error "tile: part $path is missing" }
        uplevel #0 [list source $path]
    }
}} [file join [file dirname [file normalize [info script]]] tile]
