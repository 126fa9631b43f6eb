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
