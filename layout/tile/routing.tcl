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
