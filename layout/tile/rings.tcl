# tile::guard_ring -- closes a ring of KIND (ntap or ptap) edge and corner
# pieces around cell OWNER's bounding box grown by GAP um, as a subcell
# named OWNER__ring labelled ring_OWNER on its Metal1, so that a ring names
# the cell it belongs to. An ntap ring also fills its inside with NWell.
# Ports: none (the cell script labels the ring's net). Returns the ring's
# inner Metal1 edges {x0 y0 x1 y1} in um.
proc tile::guard_ring {kind owner gap} {
    variable ring_edge_len; variable ring_width; variable ring_m1_hi
    variable current
    if {$kind ni {ntap ptap}} {
        error "tile::guard_ring: kind must be ntap or ptap, got '$kind'"
    }
    # the ring's owner is the cell being built
    load $owner
    if {[cellname list children $owner] eq ""} {
        error "tile::guard_ring: cell $owner is empty"
    }
    select top cell
    units internal
    set bb [box values]
    # inner edge of the taps, on the 5 nm grid
    set ix0 [expr {[tile::grid [expr {[lindex $bb 0]/200.0 - $gap}] floor]}]
    set iy0 [expr {[tile::grid [expr {[lindex $bb 1]/200.0 - $gap}] floor]}]
    set nx [expr {int(ceil(([lindex $bb 2]/200.0 + $gap - $ix0) / $ring_edge_len - 1e-9))}]
    set ny [expr {int(ceil(([lindex $bb 3]/200.0 + $gap - $iy0) / $ring_edge_len - 1e-9))}]
    set ix1 [expr {$ix0 + $nx * $ring_edge_len}]
    set iy1 [expr {$iy0 + $ny * $ring_edge_len}]
    set w $ring_width
    set ring "${owner}__ring"

    # the ring is a cell of its own, so its name travels into the GDS
    tile::new_cell $ring
    set edge "ring_${kind}_edge"
    set corner "ring_${kind}_corner"
    for {set k 0} {$k < $nx} {incr k} {
        set x [expr {$ix0 + $k * $ring_edge_len}]
        tile::place $edge "b$k" $x [expr {$iy0 - $w}]
        tile::place $edge "t$k" $x $iy1
    }
    for {set k 0} {$k < $ny} {incr k} {
        set y [expr {$iy0 + $k * $ring_edge_len}]
        # turned by 90 the piece spans x in [X, X+w] and y in [Y-len, Y]
        tile::place $edge "l$k" [expr {$ix0 - $w}] [expr {$y + $ring_edge_len}] 90
        tile::place $edge "r$k" $ix1 [expr {$y + $ring_edge_len}] 90
    }
    tile::place $corner c_ll [expr {$ix0 - $w}] [expr {$iy0 - $w}]
    tile::place $corner c_lr $ix1 [expr {$iy0 - $w}]
    tile::place $corner c_ul [expr {$ix0 - $w}] $iy1
    tile::place $corner c_ur $ix1 $iy1
    if {$kind eq "ntap"} {
        tile::rect nwell $ix0 $iy0 $ix1 $iy1
    }
    # a label sticks to paint of its own cell: a Metal1 patch over the corner's
    set lx [expr {$ix0 - $w/2}]
    set ly [expr {$iy0 - $w/2}]
    tile::rect metal1 [expr {$lx - 0.1}] [expr {$ly - 0.1}] [expr {$lx + 0.1}] [expr {$ly + 0.1}]
    box values [tile::i $lx]i [tile::i $ly]i [tile::i $lx]i [tile::i $ly]i
    label "ring_$owner" c metal1
    save $ring

    tile::return_to $owner
    tile::place $ring "ring" 0 0
    # inner edges of the Metal1 band that straps can land on
    return [list [expr {$ix0 - $w + $ring_m1_hi}] [expr {$iy0 - $w + $ring_m1_hi}] \
                 [expr {$ix1 + $w - $ring_m1_hi}] [expr {$iy1 + $w - $ring_m1_hi}]]
}

# tile::ring_row -- closes OWNER's guard ring of KIND (ntap or ptap) GAP um
# around a FET row drawn by tile::fet_row (ROW, its returned dict) and ties
# each dummy's outer strip down to the ring on Metal1. Draws the ring and the
# straps; ports: none. Returns the ring's inner Metal1 edges as guard_ring.
proc tile::ring_row {kind owner row gap} {
    set ring [tile::guard_ring $kind $owner $gap]
    set hw [expr {[dict get $row strip_w] / 2.0}]
    foreach xo [dict get $row dummies] {
        tile::rect metal1 [expr {$xo-$hw}] [lindex $ring 1] [expr {$xo+$hw}] [dict get $row strip_bot]
    }
    return $ring
}

# tile::ring_tie -- ties a Metal2 bus at y Y, whose left end is at X0 um, to
# the left Metal1 band of a guard ring (RING, as tile::guard_ring returns):
# the bus runs on to a Via1 on the band. Draws wiring and the via; ports: none.
proc tile::ring_tie {name ring x0 y} {
    variable bus_w
    set xv [expr {[lindex $ring 0] - 0.13}]
    tile::rect metal2 [expr {$xv - 0.1}] [expr {$y - $bus_w / 2.0}] [expr {$x0 + 0.2}] [expr {$y + $bus_w / 2.0}]
    tile::via12 $name $xv $y
}
