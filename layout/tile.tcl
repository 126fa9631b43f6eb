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

# tile::drop -- a vertical Metal3 wire from a port at (x, y) um on LAYER
# (metal1, metal2 or metal3) down to a Metal2 track at y TRACK: Via2 on the port (for
# Metal1, a Via1 and a 0.5 um Metal2 jog first, since Magic stacks no vias)
# and Via2 on the track. Draws wiring and vias; ports: none.
proc tile::drop {name layer x y track} {
    if {$layer eq "metal1"} {
        tile::via12 "${name}_v1" $x $y
        tile::rect metal2 [expr {$x - 0.1}] [expr {$y - 0.645}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        set y [expr {$y - 0.5}]
    } elseif {$layer ni {metal2 metal3}} {
        error "tile::drop: a port on $layer is not handled"
    }
    if {$track >= $y} { error "tile::drop: track at $track um is not below the port at $y um" }
    if {$layer ne "metal3"} { tile::place via_m2m3 "${name}_v2" $x $y }
    tile::place via_m2m3 "${name}_v2t" $x $track
    tile::rect metal3 [expr {$x - 0.1}] [expr {$track - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# tile::rise -- a vertical Metal3 wire from a port at (x, y) um on LAYER
# (metal1, metal2 or metal3) up to a Metal2 track at y TRACK, as tile::drop
# but upwards (for a cell below its channel). Draws wiring and vias; ports: none.
proc tile::rise {name layer x y track} {
    if {$layer eq "metal1"} {
        tile::via12 "${name}_v1" $x $y
        tile::rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.645}]
        set y [expr {$y + 0.5}]
    } elseif {$layer ni {metal2 metal3}} {
        error "tile::rise: a port on $layer is not handled"
    }
    if {$track <= $y} { error "tile::rise: track at $track um is not above the port at $y um" }
    if {$layer ne "metal3"} { tile::place via_m2m3 "${name}_v2" $x $y }
    tile::place via_m2m3 "${name}_v2t" $x $track
    tile::rect metal3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$track + 0.145}]
}

# tile::via_stack -- vias from metal layer FROM down to TO (metal1 ..
# metal7, FROM above TO) stacked at (x, y) um, with a 0.4 um square pad on
# each Metal2 to Metal4 between two cuts (their least area, 0.144 um2, is
# more than one via's end caps). Draws pads and vias; ports: none.
proc tile::via_stack {name x y from to} {
    set hi [string range $from 5 end]; set lo [string range $to 5 end]
    if {![string is integer -strict $hi] || ![string is integer -strict $lo] || $lo < 1 || $hi > 7 || $lo >= $hi} {
        error "tile::via_stack: cannot stack from $from down to $to"
    }
    for {set k $lo} {$k < $hi} {incr k} {
        tile::place "via_m${k}m[expr {$k + 1}]" "${name}_$k" $x $y
        if {$k > $lo && $k >= 2 && $k <= 4} {
            tile::rect metal$k [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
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

# tile::jumper -- a Metal4 strap at y Y um from X0 to X1, with a via stack
# down to Metal2 at each end (on two Metal2 wires of one net), over the
# Metal3 verticals between. Draws the strap, pads and vias; ports: none.
proc tile::jumper {name x0 x1 y} {
    variable bus_w
    tile::via_stack "${name}_a" $x0 $y metal4 metal2
    tile::via_stack "${name}_b" $x1 $y metal4 metal2
    tile::rect metal4 [expr {min($x0, $x1) - 0.2}] [expr {$y - $bus_w / 2.0}] \
        [expr {max($x0, $x1) + 0.2}] [expr {$y + $bus_w / 2.0}]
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

# tile::via12 -- places the via_m1m2 stack centred at (x, y) um.
# Draws no shape of its own; ports: none.
proc tile::via12 {name x y} {
    tile::place via_m1m2 $name $x $y
}

# tile::fet_x -- source, drain and gate x centres of finger LEAF, in um
proc tile::fet_x {leaf} {
    variable fet_x
    if {![dict exists $fet_x $leaf]} { error "tile: $leaf is not a finger leaf that tile.tcl knows" }
    return [dict get $fet_x $leaf]
}

# tile::fet_tops -- tops of the source and drain strips and of the gate
# strip of finger LEAF, {sd_top gate_top} in um
proc tile::fet_tops {leaf} {
    variable fet_tops; variable fet_sd_top; variable fet_gate_top
    tile::fet_x $leaf
    if {[dict exists $fet_tops $leaf]} { return [dict get $fet_tops $leaf] }
    return [list $fet_sd_top $fet_gate_top]
}

# tile::dummy_fet -- the dummy of unit finger LEAF as a cell of its own,
# CURRENT__dummy_LEAF_SIDE (SIDE l or r: the outer strip, away from the array),
# with gate, source and drain joined on Metal1, so that the layout rule check
# knows a dummy by its cell. Draws wiring only; ports: none. Returns its name.
proc tile::dummy_fet {leaf side} {
    variable current
    variable fet_strip_w; variable fet_strip_bot
    lassign [tile::fet_x $leaf] fet_s_x fet_d_x fet_g_x
    lassign [tile::fet_tops $leaf] fet_sd_top fet_gate_top
    set owner $current
    set name "${owner}__dummy_${leaf}_$side"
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
    tile::return_to $owner
    return $name
}

# tile::fet_row -- one row of unit fingers LEAF, PITCH um apart, in the order
# SLOTS: DL and DR are dummies (cells of their own, terminals joined), any
# other kind K is wired by CONN, a dict K -> {s BUS d BUS g BUS}: each strip
# runs on Metal1 to its Metal2 bus, down to a bus below the row, up to one
# above it, with a via there and none where it crosses another bus. BUSES is
# a dict BUS -> centre y in um. Ports: none (the cell script labels them).
# Returns a dict: bus (BUSES), dummies (x of each dummy's outer strip),
# x0 x1 (bus ends), strip_bot, strip_w.
proc tile::fet_row {leaf slots pitch buses conn} {
    variable fet_strip_w
    variable fet_strip_bot; variable bus_w
    if {[lsearch -exact $slots DL] < 0 || [lsearch -exact $slots DR] < 0} {
        error "tile::fet_row: a matched row needs at least one dummy at each end"
    }
    lassign [tile::fet_x $leaf] fet_s_x fet_d_x fet_g_x
    lassign [tile::fet_tops $leaf] fet_sd_top fet_gate_top
    set hw [expr {$fet_strip_w / 2.0}]
    set hb [expr {$bus_w / 2.0}]
    set n 0
    set dummies {}
    set first ""; set last ""
    foreach kind $slots {
        set x [expr {$n * $pitch}]
        set xs [expr {$x + $fet_s_x}]
        set xd [expr {$x + $fet_d_x}]
        set xg [expr {$x + $fet_g_x}]
        if {$kind in {DL DR}} {
            set side [expr {$kind eq "DL" ? "l" : "r"}]
            tile::place [tile::dummy_fet $leaf $side] "f${n}_$kind" $x 0
            lappend dummies [expr {$side eq "l" ? $xs : $xd}]
            incr n
            continue
        }
        if {![dict exists $conn $kind]} {
            error "tile::fet_row: no wiring given for finger kind '$kind'"
        }
        tile::place $leaf "f${n}_$kind" $x 0
        if {$first eq ""} { set first $xs }
        set last $xd
        foreach {term xt} [list s $xs d $xd g $xg] {
            set y [dict get $buses [dict get $conn $kind $term]]
            if {$term eq "g"} {
                if {$y < $fet_gate_top} { error "tile::fet_row: gate bus below the row" }
                tile::rect metal1 [expr {$xt-$hw}] $fet_gate_top [expr {$xt+$hw}] [expr {$y+$hb}]
            } elseif {$y < $fet_strip_bot} {
                tile::rect metal1 [expr {$xt-$hw}] [expr {$y-$hb}] [expr {$xt+$hw}] $fet_strip_bot
            } elseif {$y > $fet_gate_top} {
                tile::rect metal1 [expr {$xt-$hw}] $fet_sd_top [expr {$xt+$hw}] [expr {$y+$hb}]
            } else {
                error "tile::fet_row: bus at y $y um runs through the row"
            }
            tile::via12 "v${n}$term" $xt $y
        }
        # a drain on its own gate's bus (a diode): one Metal1 pad spans both
        # vias, whose pads would otherwise sit closer than M1.b
        if {[dict get $conn $kind d] eq [dict get $conn $kind g]} {
            set y [dict get $buses [dict get $conn $kind g]]
            tile::rect metal1 [expr {$xg-$hw}] [expr {$y-0.105}] [expr {$xd+$hw}] [expr {$y+0.105}]
        }
        incr n
    }
    dict for {b y} $buses {
        tile::rect metal2 [expr {$first-0.2}] [expr {$y-$hb}] [expr {$last+0.2}] [expr {$y+$hb}]
    }
    return [dict create bus $buses dummies $dummies x0 [expr {$first-0.2}] x1 [expr {$last+0.2}] \
                strip_bot $fet_strip_bot strip_w $fet_strip_w]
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

# tile::bus_levels -- centres of NBELOW Metal2 buses under a FET row of
# LEAF (by default a W 2 um finger) and NABOVE over it, nearest first, as
# {below {y..} above {y..}} in um.
proc tile::bus_levels {nbelow nabove {leaf pfet_unit}} {
    variable fet_strip_bot; variable bus_pitch
    lassign [tile::fet_tops $leaf] - fet_gate_top
    set below {}; set above {}
    for {set k 0} {$k < $nbelow} {incr k} { lappend below [expr {$fet_strip_bot - 0.4 - $k * $bus_pitch}] }
    for {set k 0} {$k < $nabove} {incr k} { lappend above [expr {$fet_gate_top + 0.35 + $k * $bus_pitch}] }
    return [dict create below $below above $above]
}

# tile::dummies -- N copies of KIND, for the ends of a row
proc tile::dummies {kind n} { return [lrepeat $n $kind] }

# tile::table_row -- a row of LEAF fingers from a device table DEVS (name,
# source, drain, gate, fingers), one dummy a row end, PITCH um apart, nets
# BELOW on Metal2 buses under the row and ABOVE over it, in the current
# cell's own TAP ring tied to the bus of SUPPLY. Labels PORTS on their
# buses at the row's left end, in that order. Returns as tile::fet_row.
proc tile::table_row {leaf tap supply pitch devs below above ports} {
    variable current
    set lv [tile::bus_levels [llength $below] [llength $above] $leaf]
    set buses [dict create]
    foreach net $below y [dict get $lv below] { dict set buses $net $y }
    foreach net $above y [dict get $lv above] { dict set buses $net $y }
    set conn [dict create]
    set slots [tile::dummies DL 1]
    foreach {dev s d g m} $devs {
        dict set conn $dev [list s $s d $d g $g]
        lappend slots {*}[lrepeat $m $dev]
    }
    lappend slots {*}[tile::dummies DR 1]
    set row [tile::fet_row $leaf $slots $pitch $buses $conn]
    set ring [tile::ring_row $tap $current $row 0.6]
    tile::ring_tie ring_[string tolower $supply] $ring [dict get $row x0] [dict get $buses $supply]
    set xl [expr {[dict get $row x0] + 0.1}]
    set k 0
    foreach net $ports { tile::port $net [incr k] metal2 $xl [dict get $buses $net] }
    return $row
}

# tile::table_nets -- the buses of a row from its device table DEVS (name,
# source, drain, gate, fingers) on SUPPLY with the ports PORTS (the
# schematic's), for tile::table_row: gate nets run above the row, nets on
# sources or drains alone below it, SUPPLY nearest, in the order the table
# first names them; a port no device of the table touches gets a bus of
# its own below them all, so that the cell has every port its schematic
# has. Draws nothing. Returns {below above}.
proc tile::table_nets {devs supply ports} {
    set gates {}; set sd {}
    foreach {dev s d g m} $devs {
        if {![string is integer -strict $m] || $m < 1} { error "tile::table_nets: $dev has '$m' fingers" }
        if {$g ni $gates} { lappend gates $g }
        foreach net [list $s $d] {
            if {$net ne $g && $net ni $sd} { lappend sd $net }
        }
    }
    if {$supply in $gates} { error "tile::table_nets: the supply $supply is a gate" }
    if {$supply ni $sd} { error "tile::table_nets: no source or drain on the supply $supply" }
    if {$supply ni $ports} { error "tile::table_nets: the supply $supply is not a port" }
    set below [list $supply]
    foreach net $sd { if {$net ni $gates && $net ne $supply} { lappend below $net } }
    foreach net $ports { if {$net ni $below && $net ni $gates} { lappend below $net } }
    return [list $below $gates]
}

# tile::subckt_ports -- the ports of the first .subckt line of the SPICE
# text TEXT (a netlister's answer), in order. Draws nothing.
proc tile::subckt_ports {text} {
    if {![regexp -line {^\.subckt\s+\S+\s+(.*\S)\s*$} $text - ports]} {
        error "tile::subckt_ports: no .subckt line with ports"
    }
    return $ports
}

# tile::cc_pair -- a differential pair of unit fingers LEAF in common-centroid
# order (A B B A repeated, NF a side), NDUMMY dummies at each end, PITCH um
# apart; buses S, D1, D2 below and G1, G2 above. Ports: none. Returns as
# tile::fet_row.
proc tile::cc_pair {leaf nf ndummy pitch} {
    if {$nf < 2 || $nf % 2} {
        error "tile::cc_pair: fingers per side must be even and at least 2, got $nf"
    }
    if {$ndummy < 1} {
        error "tile::cc_pair: a matched row needs at least one dummy at each end"
    }
    set slots [tile::dummies DL $ndummy]
    for {set k 0} {$k < $nf / 2} {incr k} { lappend slots A B B A }
    lappend slots {*}[tile::dummies DR $ndummy]
    set lv [tile::bus_levels 3 2]
    lassign [dict get $lv below] ys yd1 yd2
    lassign [dict get $lv above] yg1 yg2
    set buses [dict create S $ys D1 $yd1 D2 $yd2 G1 $yg1 G2 $yg2]
    set conn [dict create A {s S d D1 g G1} B {s S d D2 g G2}]
    return [tile::fet_row $leaf $slots $pitch $buses $conn]
}

# tile::mirror -- a 1:N ratioed mirror of unit fingers LEAF: NREF reference
# fingers in the middle, NOUT output fingers split evenly on both sides,
# NDUMMY dummies at each end, PITCH um apart. The reference is diode
# connected (its drain strip runs up to the gate bus G); buses S and D below,
# G above. Ports: none. Returns as tile::fet_row.
proc tile::mirror {leaf nref nout ndummy pitch} {
    if {$nref < 1 || $nout < 2 || $nout % 2} {
        error "tile::mirror: need at least one reference finger and an even output count, got $nref:$nout"
    }
    if {$ndummy < 1} {
        error "tile::mirror: a matched row needs at least one dummy at each end"
    }
    set slots [tile::dummies DL $ndummy]
    lappend slots {*}[lrepeat [expr {$nout / 2}] O] {*}[lrepeat $nref R] {*}[lrepeat [expr {$nout / 2}] O]
    lappend slots {*}[tile::dummies DR $ndummy]
    set lv [tile::bus_levels 2 1]
    lassign [dict get $lv below] ys yd
    set yg [lindex [dict get $lv above] 0]
    set buses [dict create S $ys D $yd G $yg]
    set conn [dict create O {s S d D g G} R {s S d G g G}]
    return [tile::fet_row $leaf $slots $pitch $buses $conn]
}

# tile::dummy_wrap -- a dummy of LEAF (a resistor or capacitor unit) as a cell
# of its own, CURRENT__dummy_LEAF, holding the leaf alone; the cell script
# ties its terminals. Draws nothing; ports: none. Returns its name.
proc tile::dummy_wrap {leaf} {
    variable current
    set owner $current
    set name "${owner}__dummy_$leaf"
    if {[lsearch -exact [cellname list allcells] $name] >= 0} { return $name }
    tile::new_cell $name
    tile::place $leaf unit 0 0
    save $name
    tile::return_to $owner
    return $name
}

# tile::rstring -- N resistor segments LEAF (rhigh_long, rppd_long) in series, PITCH um apart,
# joined head to head on Metal1 (top, bottom, top ...), with NDUMMY dummy
# segments at each end. Head pads lie at HEAD_X across the segment and at
# y HEAD_LO and HEAD_HI. Ports: none. Returns a dict: ends {{x y} {x y}}
# (the two free heads), taps {{x y} ...} (every junction, for trim taps),
# dummies {{x ylo yhi} ...}.
proc tile::rstring {leaf n ndummy pitch head_x head_lo head_hi} {
    if {$n < 1 || $ndummy < 1} {
        error "tile::rstring: need at least one segment and one dummy at each end, got $n and $ndummy"
    }
    set pad 0.25   ;# half the Metal1 bridge width, as wide as the head pads
    set dummies {}
    set taps {}
    set k 0
    for {set j 0} {$j < $n + 2 * $ndummy} {incr j} {
        set x [expr {$j * $pitch}]
        set xc [expr {$x + $head_x}]
        if {$j < $ndummy || $j >= $n + $ndummy} {
            tile::place [tile::dummy_wrap $leaf] "r${j}_D" $x 0
            lappend dummies [list $xc $head_lo $head_hi]
            continue
        }
        tile::place $leaf "r${j}" $x 0
        if {$k > 0} {
            # segment k joins segment k-1 at the top when k is odd
            set y [expr {$k % 2 ? $head_hi : $head_lo}]
            tile::rect metal1 [expr {$xc - $pitch - $pad}] [expr {$y - $pad}] [expr {$xc + $pad}] [expr {$y + $pad}]
            lappend taps [list [expr {$xc - $pitch / 2.0}] $y]
        }
        if {$k == 0} { set end0 [list $xc $head_lo] }
        set endn [list $xc [expr {$k % 2 ? $head_lo : $head_hi}]]
        incr k
    }
    return [dict create ends [list $end0 $endn] taps $taps dummies $dummies]
}

# tile::unit_row -- a row of CELL (a unit in its own ring, such as npn1),
# PITCH um apart, origins on y 0: NDUMMY dummies (CURRENT__dummy_CELL) at each
# end and N units between. Draws nothing; ports: none. Returns the units' and
# the dummies' x origins, {units {x ..} dummies {x ..}}.
proc tile::unit_row {cell n ndummy pitch} {
    if {$n < 1 || $ndummy < 1} {
        error "tile::unit_row: need at least one unit and one dummy at each end, got $n and $ndummy"
    }
    set units {}; set dummies {}
    for {set k 0} {$k < $n + 2 * $ndummy} {incr k} {
        set x [expr {$k * $pitch}]
        if {$k < $ndummy || $k >= $n + $ndummy} {
            tile::place [tile::dummy_wrap $cell] "u${k}_D" $x 0
            lappend dummies $x
        } else {
            tile::place $cell "u$k" $x 0
            lappend units $x
        }
    }
    return [dict create units $units dummies $dummies]
}

# tile::mim_array -- one capacitor of COLS x ROWS cap_cmim units LEAF (SIZE
# um square MiM, PITCH um apart both ways), ringed by dummies on every side.
# Plates join by 2 um straps across the gaps, never by one wide plane (the
# slot rule, Slt.c): all bottom plates, dummies' too, on Metal5 (net CB);
# the units' top plates on TopMetal1, brought out on TopMetal2 through a
# TopVia2 and up over the dummy row (net CT); the dummies' top plates on a
# TopMetal1 ring tied by a TopVia1 to Metal5, so every dummy is shorted to CB.
# Ports: none. Returns a dict: ct {x y} (TopMetal2 strap end), cb {x y}
# (a Metal5 point), dummies {{x y} ...}.
proc tile::mim_array {leaf cols rows pitch size} {
    if {$cols < 2 || $rows < 1} {
        error "tile::mim_array: need at least two columns and one row, got $cols x $rows"
    }
    if {$pitch - $size < 2.0} {
        error "tile::mim_array: pitch $pitch um leaves under 2 um between units (TopMetal1 space)"
    }
    set sur 0.6     ;# Metal5 beyond the MiM, as the leaf draws it
    set hs 1.0      ;# half a strap
    set mid [expr {$size / 2.0}]
    set nc [expr {$cols + 2}]; set nr [expr {$rows + 2}]
    set dummies {}
    for {set c 0} {$c < $nc} {incr c} {
        for {set r 0} {$r < $nr} {incr r} {
            set x [expr {$c * $pitch}]; set y [expr {$r * $pitch}]
            set dum [expr {$c == 0 || $r == 0 || $c == $nc - 1 || $r == $nr - 1}]
            if {$dum} {
                tile::place [tile::dummy_wrap $leaf] "c${c}_${r}_D" $x $y
                lappend dummies [list $x $y]
            } else {
                tile::place $leaf "c${c}_${r}" $x $y
            }
            # straps to the right and upper neighbours: Metal5 always; TopMetal1
            # only between two units or between two dummies of the ring
            foreach {dc dr} {1 0 0 1} {
                set c2 [expr {$c + $dc}]; set r2 [expr {$r + $dr}]
                if {$c2 >= $nc || $r2 >= $nr} { continue }
                set dum2 [expr {$c2 == 0 || $r2 == 0 || $c2 == $nc - 1 || $r2 == $nr - 1}]
                if {$dc} {
                    set m5 [list [expr {$x + $size + $sur}] [expr {$y + $mid - $hs}] \
                                [expr {$x + $pitch - $sur}] [expr {$y + $mid + $hs}]]
                    set m6 [list [expr {$x + $size}] [expr {$y + $mid - $hs}] \
                                [expr {$x + $pitch}] [expr {$y + $mid + $hs}]]
                } else {
                    set m5 [list [expr {$x + $mid - $hs}] [expr {$y + $size + $sur}] \
                                [expr {$x + $mid + $hs}] [expr {$y + $pitch - $sur}]]
                    set m6 [list [expr {$x + $mid - $hs}] [expr {$y + $size}] \
                                [expr {$x + $mid + $hs}] [expr {$y + $pitch}]]
                }
                tile::rect metal5 {*}$m5
                if {$dum == $dum2} { tile::rect metal6 {*}$m6 }
            }
        }
    }
    # dummies' TopMetal1 ring to Metal5: a TopVia1 below the lower-left dummy,
    # on tabs of both plates, 1.17 um from its MiM contact field (MIM.c+d)
    set vy [expr {-1.2}]
    tile::rect metal5 [expr {$mid - 0.5}] [expr {$vy - 0.4}] [expr {$mid + 0.5}] [expr {-$sur}]
    tile::rect metal6 [expr {$mid - 0.82}] [expr {$vy - 0.63}] [expr {$mid + 0.82}] 0
    tile::place via_m5m6 dtie $mid $vy
    # units' top plates out on TopMetal2: a TopVia2 on the strap between the
    # two top-row units nearest the middle, a strap straight up past the
    # dummy row
    set c [expr {($cols + 1) / 2}]
    set tx [expr {$c * $pitch + $size + ($pitch - $size) / 2.0}]
    set ty [expr {$rows * $pitch + $mid}]
    tile::place via_m6m7 ctop $tx $ty
    set yend [expr {$nr * $pitch + 1.0}]
    tile::rect metal7 [expr {$tx - $hs}] [expr {$ty - $hs}] [expr {$tx + $hs}] $yend
    return [dict create ct [list $tx [expr {$yend - $hs}]] cb [list [expr {$mid}] [expr {-$sur + 0.5}]] \
                dummies $dummies]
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

    tile::return_to $owner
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

# tile::channel_item -- one item of a cell's port list for
# tile::channel_rows, in its long form {kind name net layer x y}: PORT (a
# Metal2 bus of the cell on the net PORT), {PORT NET} (that bus on NET) or
# {NAME NET LAYER X Y} (a fixed point of the cell, in its coordinates, on
# LAYER, such as a ring's band or a via stack's top). Draws nothing.
proc tile::channel_item {item} {
    switch [llength $item] {
        1 { return [list bus $item $item metal2 {} {}] }
        2 { return [list bus {*}$item metal2 {} {}] }
        5 { return [list fixed {*}$item] }
        default { error "tile::channel_rows: port item '$item' is neither PORT, {PORT NET} nor {NAME NET LAYER X Y}" }
    }
}

# tile::nearest_free LO HI STEP WANT TAKEN -- the point of the grid LO,
# LO + STEP, ... up to HI nearest to WANT that lies at least STEP from every
# x in TAKEN, or "" when there is none. Draws nothing.
proc tile::nearest_free {lo hi step want taken} {
    set best ""
    for {set j 0} {$lo + $j * $step <= $hi} {incr j} {
        set xv [expr {$lo + $j * $step}]
        set free 1
        foreach t $taken { if {abs($t - $xv) < $step - 1e-6} { set free 0; break } }
        if {$free && ($best eq "" || abs($xv - $want) < abs($best - $want))} { set best $xv }
    }
    return $best
}

# tile::channel_rows -- places sub-cells (each in its own ring) in two rows
# with a channel of Metal2 tracks between them and routes every net there:
# each port of an upper cell drops on Metal3 to a track of its net
# (tile::drop), each port of a lower cell rises to one (tile::rise). UPPER
# and LOWER are lists of columns, left to right; a column is a flat list of
# triples CELL INST ITEMS, from the channel outwards, and ITEMS as
# tile::channel_item reads them. A bus port takes the free point of its
# bus nearest the mean of the net's other places (the other cells' bus
# middles, the fixed points, the lower row's points once chosen). With
# OPTS straight 1, a net on bus ports alone takes one Metal3 vertical
# instead, through every bus of it at one free point that all of them
# share, and no track. Nets whose spans keep 1 um apart share a track
# height. Labels PORTS (numbered in that order) and PROBES (plain labels)
# on their tracks, or on their straight verticals in the channel. OPTS,
# a dict, may set gap (between cells, 1.0 um), step (between verticals,
# 0.6), pitch (between track heights, 0.6), row_gap (from a row's rings
# to the nearest track, 1.0) and straight (0). Returns a dict: at (INST ->
# {CELL ox oy}), track (NET -> y), span (NET -> {x0 x1}), straight (NET ->
# x), ybot (the lower row's top), taken (every vertical's x).
proc tile::channel_rows {upper lower ports probes {opts {}}} {
    set o [dict merge {gap 1.0 step 0.6 pitch 0.6 row_gap 1.0 straight 0} $opts]
    if {[dict size $o] != 5} { error "tile::channel_rows: unknown option in '$opts'" }
    dict with o {}
    set at {}
    set buses {}   ;# {inst port net y x0 x1 dir depth} of the bus ports, in order
    set low {}     ;# the lower row's instances
    set verts {}   ;# {name net layer x y dir}: dir down (drop) or up (rise)
    # --- the rows: an upper column's cells stack up from y 0, a lower
    # column's down from y 0 (moved under the channel once it is known)
    foreach {row dir} [list $upper down $lower up] {
        set x 0.0
        foreach col $row {
            if {[llength $col] == 0 || [llength $col] % 3} {
                error "tile::channel_rows: column '$col' is not a list of CELL INST ITEMS"
            }
            set y 0.0
            set wmax 0.0
            set depth 0
            foreach {cell inst items} $col {
                if {[dict exists $at $inst]} { error "tile::channel_rows: instance $inst given twice" }
                lassign [tile::cell_bbox $cell] bx0 by0 bx1 by1
                set ox [expr {$x - $bx0}]
                set oy [expr {$dir eq "down" ? $y - $by0 : $y - $by1}]
                if {$dir eq "down"} { tile::place $cell $inst $ox $oy } else { lappend low $inst }
                dict set at $inst [list $cell $ox $oy]
                foreach item $items {
                    lassign [tile::channel_item $item] kind name net layer px py
                    if {$kind eq "bus"} {
                        lassign [tile::port_xy $cell $name] - py
                        lassign [tile::bus_span $cell $name] sx0 sx1
                        lappend buses [list $inst $name $net [expr {$oy + $py}] [expr {$ox + $sx0}] [expr {$ox + $sx1}] $dir $depth]
                    } else {
                        lappend verts [list "${inst}_$name" $net $layer [expr {$ox + $px}] [expr {$oy + $py}] $dir]
                    }
                }
                set y [expr {$dir eq "down" ? $y + ($by1 - $by0) + $gap : $y - ($by1 - $by0) - $gap}]
                set wmax [expr {max($wmax, $bx1 - $bx0)}]
                incr depth
            }
            set x [expr {$x + $wmax + $gap}]
        }
    }
    set taken [lmap v $verts { lindex $v 3 }]

    # --- straight verticals: a net on bus ports alone, most constrained
    # first, at the free point of the buses' common stretch (0.4 um inside
    # each end, STEP a point) nearest the mean of their middles
    set through {}   ;# net -> x
    if {$straight} {
        set cand {}
        foreach b $buses {
            lassign $b inst - net y x0 x1
            dict lappend cand $net [list [expr {$x0 + 0.4}] [expr {$x1 - 0.4}] [expr {($x0 + $x1) / 2.0}]]
        }
        foreach v $verts { dict unset cand [lindex $v 1] }
        set order {}
        dict for {net spans} $cand {
            set lo [tcl::mathfunc::max {*}[lmap q $spans { lindex $q 0 }]]
            set hi [tcl::mathfunc::min {*}[lmap q $spans { lindex $q 1 }]]
            set want [expr {[tcl::mathop::+ {*}[lmap q $spans { lindex $q 2 }]] / [llength $spans]}]
            lappend order [list $net $lo $hi $want [expr {$hi - $lo}]]
        }
        foreach item [lsort -real -index 4 $order] {
            lassign $item net lo hi want
            set best [nearest_free $lo $hi $step $want $taken]
            if {$best ne ""} { lappend taken $best; dict set through $net $best }
        }
    }

    # --- where each other bus port leaves its bus: the free point nearest
    # the mean of its net's other places, on a grid of STEP from 0.4 um
    # inside the bus's ends, clear of every vertical chosen before it; the
    # cells farthest from the channel first (the inner cells' verticals
    # could take every point of an outer cell's bus), and of those the
    # lower row's
    set place {}   ;# {net tag x}: tag the instance, or fixed
    foreach b $buses {
        lassign $b inst - net y x0 x1
        lappend place [list $net $inst [expr {($x0 + $x1) / 2.0}]]
    }
    foreach v $verts {
        lassign $v name net - vx
        lappend place [list $net fixed $vx]
    }
    set depths [lsort -integer -decreasing -unique [lmap b $buses { lindex $b 7 }]]
    foreach dp $depths { foreach pass {up down} {
        set k -1
        foreach b $buses {
            incr k
            lassign $b inst name net y x0 x1 dir depth
            if {$dir ne $pass || $depth != $dp || [dict exists $through $net]} continue
            set xs {}
            foreach q $place {
                lassign $q n tag qx
                if {$n eq $net && $tag ne $inst} { lappend xs $qx }
            }
            set want [expr {[llength $xs] ? [tcl::mathop::+ {*}$xs] / [llength $xs] : $x0}]
            set lo [expr {$x0 + 0.4}]; set hi [expr {$x1 - 0.4}]
            set best [nearest_free $lo $hi $step $want $taken]
            if {$best eq ""} { error "tile::channel_rows: no room on bus $name of $inst for its vertical" }
            lappend taken $best
            # the lower row's point, once chosen, stands for its cell
            if {$dir eq "up"} { lset place $k 2 $best }
            lappend verts [list "${inst}_$name" $net metal2 $best $y $dir]
        }
    }}

    # --- tracks: each net spans its verticals (a port's or probe's track
    # runs on 1.5 um to the left for its label); nets whose spans keep 1 um
    # apart share a height, given first to the nets that start leftmost
    set span {}
    foreach v $verts {
        lassign $v - net - vx
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $vx)}] [expr {max($b, $vx)}]]
        } else {
            dict set span $net [list $vx $vx]
        }
    }
    foreach net [concat $ports $probes] {
        if {![dict exists $span $net] && ![dict exists $through $net]} {
            error "tile::channel_rows: $net is on no cell's port"
        }
    }
    dict for {net s} $span {
        lassign $s a b
        set lead [expr {$net in $ports || $net in $probes ? 1.5 : 0.5}]
        dict set span $net [list [expr {$a - $lead}] [expr {$b + 0.5}]]
    }
    set order [lsort -real -index 1 [lmap net [dict keys $span] { list $net [lindex [dict get $span $net] 0] }]]
    set level_end {}
    set track {}
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $span $net] a b
        set lv 0
        while {$lv < [llength $level_end] && [lindex $level_end $lv] > $a - 1.0} { incr lv }
        if {$lv == [llength $level_end]} { lappend level_end $b } else { lset level_end $lv $b }
        dict set track $net [expr {-$row_gap - 0.15 - $lv * $pitch}]
    }
    set nlevels [llength $level_end]
    if {$nlevels} {
        set ybot [expr {-$row_gap - 0.15 - ($nlevels - 1) * $pitch - 0.15 - $row_gap}]
    } else {
        set ybot [expr {-$gap}]
    }
    set ymid [tile::grid [expr {$ybot / 2.0}] floor]

    # --- the lower row under the channel
    foreach inst $low {
        lassign [dict get $at $inst] cell ox oy
        set oy [expr {$oy + $ybot}]
        tile::place $cell $inst $ox $oy
        dict set at $inst [list $cell $ox $oy]
    }
    set verts [lmap v $verts {
        lassign $v name net layer vx vy dir
        if {$dir eq "up"} { set vy [expr {$vy + $ybot}] }
        list $name $net $layer $vx $vy $dir
    }]
    # each straight vertical from its lowest bus to its highest (and to the
    # channel's middle for a label)
    set straights {}   ;# {name net x {y ..} lo hi}
    dict for {net xv} $through {
        set ys {}
        foreach b $buses {
            lassign $b inst - n y - - dir
            if {$n ne $net} continue
            lappend ys [expr {$dir eq "up" ? $y + $ybot : $y}]
        }
        set ext $ys
        if {$net in $ports || $net in $probes} { lappend ext $ymid }
        lappend straights [list "${net}_straight" $net $xv $ys \
            [tcl::mathfunc::min {*}$ext] [tcl::mathfunc::max {*}$ext]]
    }

    # two verticals may not come closer than Metal3's space where they
    # overlap in height (a drop reaches down to its track, a rise up to its own)
    set runs [lmap v $verts {
        lassign $v name net layer vx vy dir
        set t [dict get $track $net]
        set lo [expr {$dir eq "down" ? $t - 0.15 : $vy - 0.15}]
        set hi [expr {$dir eq "down" ? $vy + 0.15 : $t + 0.15}]
        if {$layer eq "metal1"} { set lo [expr {$lo - 0.6}]; set hi [expr {$hi + 0.6}] }
        list $name $vx $lo $hi
    }]
    foreach st $straights {
        lassign $st name - xv - lo hi
        lappend runs [list $name $xv [expr {$lo - 0.15}] [expr {$hi + 0.15}]]
    }
    foreach r $runs {
        lassign $r n1 x1 lo1 hi1
        foreach s $runs {
            lassign $s n2 x2 lo2 hi2
            if {[string compare $n1 $n2] >= 0} continue
            if {abs($x1 - $x2) < 0.45 && $lo1 < $hi2 && $lo2 < $hi1} {
                error "tile::channel_rows: verticals $n1 and $n2 meet at x $x1 um"
            }
        }
    }

    # --- wiring: every vertical and track, then the labels
    foreach v $verts {
        lassign $v name net layer vx vy dir
        if {$dir eq "down"} {
            tile::drop $name $layer $vx $vy [dict get $track $net]
        } else {
            tile::rise $name $layer $vx $vy [dict get $track $net]
        }
    }
    foreach st $straights {
        lassign $st name net xv ys lo hi
        set j 0
        foreach y $ys { tile::place via_m2m3 "${name}_v[incr j]" $xv $y }
        tile::rect metal3 [expr {$xv - 0.1}] [expr {$lo - 0.145}] [expr {$xv + 0.1}] [expr {$hi + 0.145}]
    }
    dict for {net y} $track {
        lassign [dict get $span $net] a b
        tile::rect metal2 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
    }
    set k 1
    foreach net $ports {
        if {[dict exists $through $net]} {
            tile::port $net $k metal3 [dict get $through $net] $ymid
        } else {
            lassign [dict get $span $net] a b
            tile::port $net $k metal2 [expr {$a + 0.3}] [dict get $track $net]
        }
        incr k
    }
    foreach net $probes {
        if {$net in $ports} continue
        if {[dict exists $through $net]} {
            tile::netlabel $net metal3 [dict get $through $net] $ymid
        } else {
            lassign [dict get $span $net] a b
            tile::netlabel $net metal2 [expr {$a + 0.3}] [dict get $track $net]
        }
    }
    return [dict create at $at track $track span $span straight $through ybot $ybot taken $taken]
}
