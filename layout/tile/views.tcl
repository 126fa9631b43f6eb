# tile::cell_bbox -- bounding box of cell CELL in its own coordinates, um,
# read from a trial instance in the cell being built (loading CELL instead
# would leave it the window's cell for a later gds write). Draws nothing.
proc tile::cell_bbox {cell} {
    tile::place $cell trial_bbox 0 0
    set b [tile::bbox trial_bbox]
    select clear
    select cell trial_bbox
    delete
    select clear
    return $b
}

# tile::port_xy -- where label NAME of cell CELL sits, {x y} um in CELL's
# coordinates, read from CELL.mag in the current folder (build/mag), since
# Magic's findlabel answers for the window's cell only. Draws nothing.
proc tile::port_xy {cell name} {
    if {[catch {open $cell.mag r} fh]} { error "tile: no view $cell.mag here" }
    set text [read $fh]
    close $fh
    # a .mag without a magscale line counts in lambda (10 nm)
    set unit [expr {[regexp -line {^magscale 1 2$} $text] ? 0.005 : 0.01}]
    set found [regexp -all -inline -line "^rlabel \\S+ (-?\\d+) (-?\\d+) -?\\d+ -?\\d+ -?\\d+ $name\$" $text]
    if {[llength $found] != 3} {
        error "tile: cell $cell has [expr {[llength $found] / 3}] labels $name, not one"
    }
    return [list [expr {[lindex $found 1] * $unit}] [expr {[lindex $found 2] * $unit}]]
}

# tile::cell_ports -- the ports of cell CELL in the order of their
# indices, read from CELL.mag in the current folder (build/mag), so that a
# parent wires the ports a sub-cell has as built. Draws nothing.
proc tile::cell_ports {cell} {
    if {[catch {open $cell.mag r} fh]} { error "tile: no view $cell.mag here" }
    set text [read $fh]
    close $fh
    set found [regexp -all -inline -line {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ (\S+)\nport (\d+) } $text]
    if {$found eq ""} { error "tile: cell $cell has no ports" }
    set ports {}
    foreach {- name idx} $found { lappend ports [list $idx $name] }
    return [lmap p [lsort -integer -index 0 $ports] { lindex $p 1 }]
}

# tile::bus_span -- x ends {x0 x1} um of the Metal2 wire under label NAME
# of cell CELL (a bus that tile::fet_row drew), read from CELL.mag in the
# current folder as tile::port_xy reads the label, so that a parent can
# take the net anywhere along it. Draws nothing.
proc tile::bus_span {cell name} {
    lassign [tile::port_xy $cell $name] px py
    set fh [open $cell.mag r]
    set text [read $fh]
    close $fh
    set unit [expr {[regexp -line {^magscale 1 2$} $text] ? 0.005 : 0.01}]
    set best {}
    set in 0
    foreach line [split $text \n] {
        if {[string match "<< *" $line]} { set in [expr {$line eq "<< metal2 >>"}]; continue }
        if {!$in || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - a b c d]} continue
        lassign [lmap v [list $a $b $c $d] { expr {$v * $unit} }] x0 y0 x1 y1
        if {$px >= $x0 && $px <= $x1 && $py >= $y0 && $py <= $y1 &&
            ($best eq "" || $x1 - $x0 > [lindex $best 1] - [lindex $best 0])} {
            set best [list $x0 $x1]
        }
    }
    if {$best eq ""} { error "tile: label $name of cell $cell lies on no Metal2 wire of its own" }
    return $best
}

# tile::subckt_ports -- the ports of the first .subckt line of the SPICE
# text TEXT (a netlister's answer), in order. Draws nothing.
proc tile::subckt_ports {text} {
    if {![regexp -line {^\.subckt\s+\S+\s+(.*\S)\s*$} $text - ports]} {
        error "tile::subckt_ports: no .subckt line with ports"
    }
    return $ports
}
