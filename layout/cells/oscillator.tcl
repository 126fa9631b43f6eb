# oscillator: the relaxation oscillator on VDDD, from its sub-cells (each in
# its own ring) in two rows: the MOS cells above, the timing capacitors C1
# C2 and the threshold resistor below, a channel of Metal2 tracks between
# them. Each port of an upper cell drops on Metal3 from its bus to a track
# of its net (tile::drop), at the point of the bus nearest the net's other
# cells; each port of a lower cell rises to one (tile::rise); nets whose
# spans keep apart share a track height. Ports VDDD VSS GP HOLD TRIM0 TRIM1
# TRIM2 TRIMEN CLKOUT PH1; the probed inner nets Q QB VC1 VC2 VTH N31 N32
# are labelled on their tracks.
# Run by build.tcl inside Magic; reads the sub-cells' build/mag views.

# upper row, left to right: cell, instance, its ports (each a Metal2 bus on
# the net of its own name). The comparators' inner nets N21 N22 (first
# stage), N31 N32 (second stage) and N41 N42 (the weak long inverters) are
# the slow ones: the cells they join sit side by side.
set upper {
    osc_pu X3 {VDDD CS VC1 VC2 Q QB N41 N42 R S HOLD RST1B RST1 PH1B PH1 TRIMEN CLKB CLKOUT}
    osc_nl X6 {VSS N31 N32 N41 N42}
    osc_pl X5 {VDDD N31 N32 N41 N42}
    osc_nu X4 {VSS N21 N22 N31 N32 VC1 VC2 RST1 Q QB VTH T2 T1 T0 TRIM0 TRIM1 TRIM2 N41 N42
               R S HOLD RST1B PH1B PH1 TRIMEN CLKB CLKOUT}
    osc_p2 X1 {VDDD GP CS VTH TK1 TK2 N31 N32 VC1 VC2 N11 N21 N12 N22}
    osc_n2 X2 {N11 N21 N12 N22 VSS}
}
# lower row, left to right: cell, instance, the net of its top plates (ctime)
set lower {ctime X8 VC1 ctime X9 VC2 rth X7 {}}
set ports {VDDD VSS GP HOLD TRIM0 TRIM1 TRIM2 TRIMEN CLKOUT PH1}
set probes {Q QB VC1 VC2 VTH N31 N32}
set gap 1.0          ;# between rings: NWell space 0.62 um, tap to NWell 0.24 um
set step 0.6         ;# between two verticals
set pitch 0.6        ;# track pitch
set row_gap 1.0      ;# from a row's rings to the nearest track
set ct_dy 0.7        ;# ctime's via stack above CT: its TopMetal1 pad 1.64 um from the dummies' (TM1.b)

tile::new_cell oscillator

# --- upper row: bottoms on y 0; each port's bus
set x 0.0
set upper_ports {}   ;# {inst port y x0 x1} in the oscillator's coordinates
foreach {cell inst plist} $upper {
    lassign [tile::cell_bbox $cell] bx0 by0 bx1 by1
    set ox [expr {$x - $bx0}]
    set oy [expr {-$by0}]
    tile::place $cell $inst $ox $oy
    foreach port $plist {
        lassign [tile::port_xy $cell $port] - py
        lassign [tile::bus_span $cell $port] sx0 sx1
        lappend upper_ports [list $inst $port [expr {$oy + $py}] [expr {$ox + $sx0}] [expr {$ox + $sx1}]]
    }
    set x [expr {$x + ($bx1 - $bx0) + $gap}]
}

# --- lower row: x now, y once the channel is known (tops on y 0 for now)
set x 0.0
set lower_at {}
set verts {}         ;# {name net layer x y dir}: dir down (drop) or up (rise)
foreach {cell inst ct} $lower {
    lassign [tile::cell_bbox $cell] bx0 by0 bx1 by1
    set ox [expr {$x - $bx0}]
    set oy [expr {-$by1}]
    lappend lower_at $cell $inst $ox $oy
    if {$cell eq "ctime"} {
        # top plates: a via stack from TopMetal2 down to Metal3 at the
        # strap's end, then up; the ring (and through it CB, tied below) up
        # to VSS from its top band, 2 um in from its left end
        lassign [tile::port_xy ctime CT] px py
        lappend verts [list "${inst}_CT" $ct metal3 [expr {$ox + $px}] [expr {$oy + $py + $ct_dy}] up]
        lappend verts [list "${inst}_SUB" VSS metal1 [expr {$ox + $bx0 + 2.0}] [expr {$oy + $by1 - 0.2}] up]
    } else {
        foreach port {VTH T2 T1 T0 VSS} {
            lassign [tile::port_xy rth $port] px py
            lappend verts [list "${inst}_$port" $port metal1 [expr {$ox + $px}] [expr {$oy + $py}] up]
        }
    }
    set x [expr {$x + ($bx1 - $bx0) + $gap}]
}

# --- where each upper port drops: the free point of its bus nearest the
# mean of the net's other places (the other cells' bus middles and the
# rises), on a grid of STEP a cell, clear of the rises
set place {}
foreach p $upper_ports {
    lassign $p inst port y x0 x1
    dict lappend place $port [list $inst [expr {($x0 + $x1) / 2.0}]]
}
foreach v $verts {
    lassign $v name net - vx
    dict lappend place $net [list rise $vx]
}
set taken [lmap v $verts { lindex $v 3 }]
foreach p $upper_ports {
    lassign $p inst port y x0 x1
    set xs [lmap q [dict get $place $port] { if {[lindex $q 0] eq $inst} continue; lindex $q 1 }]
    set want [expr {[llength $xs] ? [tcl::mathop::+ {*}$xs] / [llength $xs] : $x0}]
    set lo [expr {$x0 + 0.4}]; set hi [expr {$x1 - 0.4}]
    set best ""
    for {set j 0} {$lo + $j * $step <= $hi} {incr j} {
        set xv [expr {$lo + $j * $step}]
        set free 1
        foreach t $taken { if {abs($t - $xv) < $step - 1e-6} { set free 0; break } }
        if {$free && ($best eq "" || abs($xv - $want) < abs($best - $want))} { set best $xv }
    }
    if {$best eq ""} { error "oscillator: no room on bus $port of $inst for its drop" }
    lappend taken $best
    lappend verts [list "${inst}_$port" $port metal2 $best $y down]
}

# --- tracks: each net spans its verticals (a port's or probe's track runs
# on 1.5 um to the left for its label); nets whose spans keep 1 um apart
# share a height, given first to the nets that start leftmost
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
set ybot [expr {-$row_gap - 0.15 - ($nlevels - 1) * $pitch - 0.15 - $row_gap}]

# --- lower row placed under the channel
foreach {cell inst ox oy} $lower_at {
    tile::place $cell $inst $ox [expr {$oy + $ybot}]
}
set verts [lmap v $verts {
    lassign $v name net layer vx vy dir
    if {$dir eq "up"} { set vy [expr {$vy + $ybot}] }
    list $name $net $layer $vx $vy $dir
}]

# two verticals may not come closer than Metal3's space where they overlap
# in height (a drop reaches down to its track, a rise up to its own)
set runs [lmap v $verts {
    lassign $v name net layer vx vy dir
    set t [dict get $track $net]
    set lo [expr {$dir eq "down" ? $t - 0.15 : $vy - 0.15}]
    set hi [expr {$dir eq "down" ? $vy + 0.15 : $t + 0.15}]
    if {$layer eq "metal1"} { set lo [expr {$lo - 0.6}]; set hi [expr {$hi + 0.6}] }
    list $name $vx $lo $hi
}]
foreach r $runs {
    lassign $r n1 x1 lo1 hi1
    foreach s $runs {
        lassign $s n2 x2 lo2 hi2
        if {[string compare $n1 $n2] >= 0} continue
        if {abs($x1 - $x2) < 0.45 && $lo1 < $hi2 && $lo2 < $hi1} {
            error "oscillator: verticals $n1 and $n2 meet at x $x1 um"
        }
    }
}

# --- wiring: ctime's stacks first, then every vertical and track
foreach {cell inst ox oy} $lower_at {
    if {$cell ne "ctime"} continue
    set oy [expr {$oy + $ybot}]
    lassign [tile::port_xy ctime CT] px py
    tile::via_stack "${inst}_ct" [expr {$ox + $px}] [expr {$oy + $py + $ct_dy}] metal7 metal3
    # CB (Metal5, the bottom plates) to the ring (SUB, VSS): a Metal5 strap
    # from the lower-left dummy's plate out over the ring's left band, a via
    # stack down to it there, 1.3 um above SUB's label
    lassign [tile::port_xy ctime SUB] sx sy
    set xs [expr {$ox + $sx}]; set ys [expr {$oy + $sy + 1.3}]
    tile::rect metal5 [expr {$xs - 0.2}] [expr {$ys - 0.3}] [expr {$ox + 0.0}] [expr {$ys + 0.3}]
    tile::via_stack "${inst}_cb" $xs $ys metal5 metal1
}
foreach v $verts {
    lassign $v name net layer vx vy dir
    if {$dir eq "down"} {
        tile::drop $name $layer $vx $vy [dict get $track $net]
    } else {
        tile::rise $name $layer $vx $vy [dict get $track $net]
    }
}
dict for {net y} $track {
    lassign [dict get $span $net] a b
    tile::rect metal2 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
}
set k 1
foreach net $ports {
    lassign [dict get $span $net] a b
    tile::port $net $k metal2 [expr {$a + 0.3}] [dict get $track $net]
    incr k
}
foreach net $probes {
    if {$net in $ports} continue
    lassign [dict get $span $net] a b
    tile::netlabel $net metal2 [expr {$a + 0.3}] [dict get $track $net]
}
save oscillator
