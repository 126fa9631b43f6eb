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
