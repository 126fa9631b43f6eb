# Tiling procedures of dautile, sourced inside Magic (IHP SG13G2 technology).
# They place hand-drawn leaves from layout/leaf, array them and wire them with
# Metal1/Metal2 straps; they draw no device shape. Arguments are in microns and
# every coordinate is snapped to the 5 nm grid (one Magic internal unit).

namespace eval tile {
    # Pitches and offsets that the leaves were drawn with (see each leaf's
    # "description" property); the procedures read them from here only.
    variable ring_edge_len 0.5   ;# guard-ring edge piece length
    variable ring_width 0.4      ;# guard-ring tap width (edge and corner)
    variable ring_m1_hi 0.33
    variable fet_s_x 0.15        ;# unit finger: source strip centre
    variable fet_d_x 1.03        ;# unit finger: drain strip centre
    variable fet_g_x 0.59        ;# unit finger: gate contact centre
    variable fet_strip_w 0.16    ;# Metal1 strip width of a unit finger
    variable fet_strip_bot -0.5  ;# where the leaf's source and drain strips end
    variable fet_gate_top 2.75   ;# where the leaf's gate strip ends
    variable fet_gate_bot 2.09
    variable fet_sd_top 1.98     ;# top of the source and drain strips
    variable bus_w 0.3           ;# Metal2 bus width
    variable bus_pitch 0.6
    variable current ""          ;# the cell being built, set by tile::new_cell
}

# tile::i -- microns to Magic internal units (5 nm), refusing off-grid values
proc tile::i {um} {
    set v [expr {$um * 200.0}]
    set r [expr {round($v)}]
    if {abs($v - $r) > 1e-6} {
        error "tile: $um um is not on the 5 nm grid"
    }
    return $r
}

# tile::rect -- paints one rectangle of LAYER, corners in microns.
# Draws wiring only (metal, wells); ports: none.
proc tile::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "tile: empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values [tile::i $x0]i [tile::i $y0]i [tile::i $x1]i [tile::i $y1]i
    paint $layer
}

# tile::new_cell -- opens NAME for editing and refuses one that already has
# contents (a stale build/mag file would be tiled over twice). Draws nothing.
# Cells that tile.tcl makes for a cell X are named X__something, so that the
# Makefile can clear them with X.
proc tile::new_cell {name} {
    variable current
    if {[file exists $name.mag] || [lsearch -exact [cellname list allcells] $name] >= 0} {
        error "tile: cell $name exists already; remove build/mag/$name.mag"
    }
    load $name
    snap internal
    set current $name
}

# tile::place -- places leaf LEAF with its origin at (x, y) um, turned by ORIENT.
# Draws nothing itself; ports: none. Returns the instance name.
proc tile::place {leaf name x y {orient 0}} {
    getcell $leaf $orient child 0 0 parent [tile::i $x]i [tile::i $y]i
    identify $name
    # getcell only prints when a leaf is missing; make that an error
    select top cell
    if {[lsearch -exact [instance list children] $name] < 0} {
        error "tile: leaf $leaf could not be placed as $name"
    }
    return $name
}

# tile::port -- labels port NAME (index IDX) on LAYER at point (x, y) um, on a
# patch of that layer, since a label sticks only to paint of its own cell and
# the wire under it may lie in a leaf. Draws the patch; ports: NAME.
proc tile::port {name idx layer x y} {
    set h [dict get {metal1 0.08 metal2 0.1} $layer]
    tile::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    box values [tile::i $x]i [tile::i $y]i [tile::i $x]i [tile::i $y]i
    label $name c $layer
    ::magic::port make $idx
}

# tile::via12 -- places the via_m1m2 stack centred at (x, y) um.
# Draws no shape of its own; ports: none.
proc tile::via12 {name x y} {
    tile::place via_m1m2 $name $x $y
}

# tile::dummy_fet -- the dummy of unit finger LEAF as a cell of its own,
# CURRENT__dummy_SIDE (SIDE l or r: the outer strip, away from the array),
# with gate, source and drain joined on Metal1, so that the layout rule check
# knows a dummy by its cell. Draws wiring only; ports: none. Returns its name.
proc tile::dummy_fet {leaf side} {
    variable current; variable fet_s_x; variable fet_d_x; variable fet_g_x
    variable fet_strip_w; variable fet_strip_bot; variable fet_gate_top; variable fet_sd_top
    set owner $current
    set name "${owner}__dummy_$side"
    if {[lsearch -exact [cellname list allcells] $name] >= 0} { return $name }
    set hw [expr {$fet_strip_w / 2.0}]
    tile::new_cell $name
    tile::place $leaf finger 0 0
    set xo [expr {$side eq "l" ? $fet_s_x : $fet_d_x}]
    tile::rect metal1 [expr {min($xo,$fet_g_x)-$hw}] [expr {$fet_gate_top-$fet_strip_w}] \
        [expr {max($xo,$fet_g_x)+$hw}] $fet_gate_top
    tile::rect metal1 [expr {$xo-$hw}] $fet_sd_top [expr {$xo+$hw}] $fet_gate_top
    tile::rect metal1 [expr {$fet_s_x-$hw}] $fet_strip_bot [expr {$fet_d_x+$hw}] [expr {$fet_strip_bot+$fet_strip_w}]
    save $name
    load $owner
    snap internal
    set current $owner
    return $name
}

# tile::cc_pair -- one row of unit fingers LEAF in common-centroid order
# (A B B A repeated), NDUMMY dummies at each row end, PITCH um apart; Metal2
# buses S, D1, D2 below the row and G1, G2 above it. Ports: none (the cell
# script labels them). Returns a dict of bus centres and dummy strips.
proc tile::cc_pair {leaf nf ndummy pitch} {
    variable fet_s_x; variable fet_d_x; variable fet_g_x; variable fet_strip_w
    variable fet_strip_bot; variable fet_gate_top; variable fet_gate_bot
    variable fet_sd_top; variable bus_w; variable bus_pitch
    if {$nf < 2 || $nf % 2} {
        error "tile::cc_pair: fingers per side must be even and at least 2, got $nf"
    }
    if {$ndummy < 1} {
        error "tile::cc_pair: a matched row needs at least one dummy at each end"
    }
    set hw [expr {$fet_strip_w / 2.0}]
    # common-centroid order: A B B A for each pair of fingers a side
    set order {}
    for {set k 0} {$k < $nf / 2} {incr k} { lappend order A B B A }
    set slots {}
    for {set k 0} {$k < $ndummy} {incr k} { lappend slots DL }
    lappend slots {*}$order
    for {set k 0} {$k < $ndummy} {incr k} { lappend slots DR }

    # bus centres: source nearest the row, then the two drains; gates above
    set y_s  [expr {$fet_strip_bot - 0.4}]
    set y_d1 [expr {$y_s - $bus_pitch}]
    set y_d2 [expr {$y_d1 - $bus_pitch}]
    set y_g1 [expr {$fet_gate_top + 0.35}]
    set y_g2 [expr {$y_g1 + $bus_pitch}]
    set busy [dict create S $y_s D1 $y_d1 D2 $y_d2 G1 $y_g1 G2 $y_g2]

    set n 0
    set dummies {}
    set first ""; set last ""
    foreach kind $slots {
        set x [expr {$n * $pitch}]
        if {$kind in {A B}} {
            tile::place $leaf "f${n}_$kind" $x 0
        } else {
            tile::place [tile::dummy_fet $leaf [expr {$kind eq "DL" ? "l" : "r"}]] "f${n}_$kind" $x 0
        }
        set xs [expr {$x + $fet_s_x}]
        set xd [expr {$x + $fet_d_x}]
        set xg [expr {$x + $fet_g_x}]
        switch -- $kind {
            A - B {
                if {$first eq ""} { set first $xs }
                set last $xd
                set dbus [expr {$kind eq "A" ? "D1" : "D2"}]
                set gbus [expr {$kind eq "A" ? "G1" : "G2"}]
                set yd [dict get $busy $dbus]
                set yg [dict get $busy $gbus]
                # strips run on to their bus; crossings of other buses carry no via
                tile::rect metal1 [expr {$xs-$hw}] [expr {$y_s-$bus_w/2}] [expr {$xs+$hw}] $fet_strip_bot
                tile::rect metal1 [expr {$xd-$hw}] [expr {$yd-$bus_w/2}] [expr {$xd+$hw}] $fet_strip_bot
                tile::rect metal1 [expr {$xg-$hw}] $fet_gate_top [expr {$xg+$hw}] [expr {$yg+$bus_w/2}]
                tile::via12 "v${n}s" $xs $y_s
                tile::via12 "v${n}d" $xd $yd
                tile::via12 "v${n}g" $xg $yg
            }
            DL - DR {
                # the dummy's own cell joins its terminals on the outer strip
                lappend dummies [expr {$kind eq "DL" ? $xs : $xd}]
            }
        }
        incr n
    }
    foreach b {S D1 D2 G1 G2} {
        set y [dict get $busy $b]
        tile::rect metal2 [expr {$first-0.2}] [expr {$y-$bus_w/2}] [expr {$last+0.2}] [expr {$y+$bus_w/2}]
    }
    return [dict create bus $busy dummies $dummies x0 [expr {$first-0.2}] x1 [expr {$last+0.2}] \
                strip_bot $fet_strip_bot strip_w $fet_strip_w]
}

# tile::guard_ring -- closes a ring of KIND (ntap or ptap) edge and corner
# pieces around cell OWNER's bounding box grown by GAP um, as a subcell
# named OWNER__ring labelled ring_OWNER on its Metal1 (review R8: a ring names
# the cell it belongs to). An ntap ring also fills its inside with NWell.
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

    load $owner
    snap internal
    set current $owner
    tile::place $ring "ring" 0 0
    # inner edges of the Metal1 band that straps can land on
    return [list [expr {$ix0 - $w + $ring_m1_hi}] [expr {$iy0 - $w + $ring_m1_hi}] \
                 [expr {$ix1 + $w - $ring_m1_hi}] [expr {$iy1 + $w - $ring_m1_hi}]]
}

# tile::grid -- rounds UM to the 5 nm grid, down (floor) or up (ceil)
proc tile::grid {um how} {
    switch -- $how {
        floor { return [expr {floor($um * 200.0 + 1e-6) / 200.0}] }
        ceil  { return [expr {ceil($um * 200.0 - 1e-6) / 200.0}] }
        default { error "tile::grid: how must be floor or ceil" }
    }
}
