# tile::via12 -- places the via_m1m2 stack centred at (x, y) um.
# Draws no shape of its own; ports: none.
proc tile::via12 {name x y} {
    tile::place via_m1m2 $name $x $y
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
