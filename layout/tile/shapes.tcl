# tile::i -- microns to Magic internal units (5 nm), refusing off-grid values
proc tile::i {um} {
    set v [expr {$um * 200.0}]
    set r [expr {round($v)}]
    if {abs($v - $r) > 1e-6} {
        error "tile: $um um is not on the 5 nm grid"
    }
    return $r
}

# tile::grid -- rounds UM to the 5 nm grid, down (floor) or up (ceil)
proc tile::grid {um how} {
    switch -- $how {
        floor { return [expr {floor($um * 200.0 + 1e-6) / 200.0}] }
        ceil  { return [expr {ceil($um * 200.0 - 1e-6) / 200.0}] }
        default { error "tile::grid: how must be floor or ceil" }
    }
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

# tile::return_to -- reopens cell OWNER for editing after a helper cell of
# it was made and saved. Draws nothing.
proc tile::return_to {owner} {
    variable current
    load $owner
    snap internal
    set current $owner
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

# tile::bbox -- bounding box of placed instance NAME in the current cell,
# {x0 y0 x1 y1} in um. Draws nothing.
proc tile::bbox {name} {
    select clear
    select cell $name
    units internal
    set b [box values]
    select clear
    if {[lindex $b 2] <= [lindex $b 0]} { error "tile: no instance $name here" }
    return [lmap v $b { expr {$v / 200.0} }]
}

# tile::extent -- bounding box of the cell being built, {x0 y0 x1 y1} in
# um. Draws nothing.
proc tile::extent {} {
    select top cell
    units internal
    set b [box values]
    select clear
    return [lmap v $b { expr {$v / 200.0} }]
}

# tile::patch -- a small square of LAYER centred on (x, y) um, at least the
# layer's least width, for a label to stick to: a label sticks only to paint
# of its own cell and the wire under it may lie in a leaf. Draws the patch.
proc tile::patch {layer x y} {
    set h [dict get {metal1 0.08 metal2 0.1 metal3 0.1 metal5 0.1 metal7 1.0} $layer]
    tile::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    box values [tile::i $x]i [tile::i $y]i [tile::i $x]i [tile::i $y]i
}

# tile::port -- labels port NAME (index IDX) on LAYER at point (x, y) um, on
# a patch of that layer. Draws the patch; ports: NAME.
proc tile::port {name idx layer x y} {
    tile::patch $layer $x $y
    label $name c $layer
    ::magic::port make $idx
}

# tile::netlabel -- a plain label NAME (a net name, not a port) on LAYER at
# (x, y) um, on a patch of that layer. Draws the patch.
proc tile::netlabel {name layer x y} {
    tile::patch $layer $x $y
    label $name c $layer
}
