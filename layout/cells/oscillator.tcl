# oscillator: the relaxation oscillator on VDDD, from its sub-cells (each in
# its own ring) in two rows: the MOS cells above, the timing capacitors C1
# C2 and the threshold resistor below, a channel of Metal2 tracks between
# them. Each port of an upper cell drops on Metal3 from its bus to a track
# of its net (tile::drop), at the point of the bus nearest the net's other
# cells; each port of a lower cell rises to one (tile::rise); nets whose
# spans keep apart share a track height (tile::channel_rows). Ports VDDD
# VSS GP HOLD TRIM0 TRIM1 TRIM2 TRIMEN CLKOUT PH1; the probed inner nets Q
# QB VC1 VC2 VTH N31 N32 are labelled on their tracks.
# Run by build.tcl inside Magic; reads the sub-cells' build/mag views.

# upper row, left to right, a cell a column: cell, instance, its ports (each
# a Metal2 bus on the net of its own name, as the netlister names them). The
# comparators' inner nets N21 N22 (first stage), N31 N32 (second stage) and
# N41 N42 (the weak long inverters) are the slow ones: the cells they join
# sit side by side.
source $root/schematic/netlist.tcl
set upper [lmap {cell inst} {osc_pu X3 osc_nl X6 osc_pl X5 osc_nu X4 osc_p2 X1 osc_n2 X2} {
    list $cell $inst [tile::subckt_ports [netlist::$cell]]
}]
set ports {VDDD VSS GP HOLD TRIM0 TRIM1 TRIM2 TRIMEN CLKOUT PH1}
set probes {Q QB VC1 VC2 VTH N31 N32}
set ct_dy 0.7        ;# ctime's via stack above CT: its TopMetal1 pad 1.64 um from the dummies' (TM1.b)

tile::new_cell oscillator

# lower row, left to right: the timing capacitors rise from their top
# plates' via stack (on Metal3, above the strap's end CT) and from their
# ring's top band, 2 um in from its left end (VSS; through the ring, CB,
# tied below); the threshold resistor's ports rise from their Metal1 pads
lassign [tile::port_xy ctime CT] ctx cty
lassign [tile::cell_bbox ctime] cbx0 - - cby1
set lower {}
foreach {inst ct} {X8 VC1 X9 VC2} {
    lappend lower [list ctime $inst [list [list CT $ct metal3 $ctx [expr {$cty + $ct_dy}]] \
                                          [list SUB VSS metal1 [expr {$cbx0 + 2.0}] [expr {$cby1 - 0.2}]]]]
}
set rth_items {}
foreach port {VTH T2 T1 T0 VSS} {
    lassign [tile::port_xy rth $port] px py
    lappend rth_items [list $port $port metal1 $px $py]
}
lappend lower [list rth X7 $rth_items]

set ch [tile::channel_rows $upper $lower $ports $probes]

# ctime's top plates: a via stack from TopMetal2 down to Metal3 at the
# strap's end; CB (Metal5, the bottom plates) to the ring (SUB, VSS): a
# Metal5 strap from the lower-left dummy's plate out over the ring's left
# band, a via stack down to it there, 1.3 um above SUB's label
lassign [tile::port_xy ctime SUB] sx sy
foreach inst {X8 X9} {
    lassign [dict get $ch at $inst] - ox oy
    tile::via_stack "${inst}_ct" [expr {$ox + $ctx}] [expr {$oy + $cty + $ct_dy}] metal7 metal3
    set xs [expr {$ox + $sx}]; set ys [expr {$oy + $sy + 1.3}]
    tile::rect metal5 [expr {$xs - 0.2}] [expr {$ys - 0.3}] [expr {$ox + 0.0}] [expr {$ys + 0.3}]
    tile::via_stack "${inst}_cb" $xs $ys metal5 metal1
}
save oscillator
