# preamp: the preamplifier on VDDA, from its rows and its output capacitors
# (each in its own ring): one column, the PMOS rows over the channel and the
# NMOS rows under it, each net a straight Metal3 vertical through its buses
# (tile::channel_rows), the two capacitors side by side under the column.
# The rows, the nets on their ports and the cell's ports are the
# schematic's (netlist::preamp); the inner nets VBP CM D1 D2 are labelled
# on their verticals for the probes. Run by build.tcl inside Magic; reads
# the sub-cells' build/mag views.

source $root/schematic/netlist.tcl
set probes {VBP CM D1 D2}
set gap 1.0    ;# between rings: NWell space 0.62 um, tap to NWell 0.24 um
set ct_dy 0.7  ;# pre_cap's via stack above CT: its TopMetal1 pad 1.64 um from the dummies' (TM1.b)
# the column from the channel outwards
set upper_cells {pre_p1 pre_p2 pre_p3 pre_p4}
set lower_cells {pre_n1 pre_n2}

# each row of the schematic as {PORT NET} items, its ports as built; the
# capacitors apart
set text [netlist::preamp]
set ports [tile::subckt_ports $text]
set rows {}   ;# cell -> {inst items}
set caps {}   ;# inst -> {top plate's net, bottom plate's and ring's net}
foreach line [split $text \n] {
    if {![regexp {^(X\S+)\s+(.*\S)\s+(\S+)$} $line - inst nets cell]} continue
    set cell_ports [tile::subckt_ports [netlist::$cell]]
    if {[tile::cell_ports $cell] ne $cell_ports} {
        error "preamp: $cell was built with the ports [tile::cell_ports $cell], its schematic has $cell_ports"
    }
    if {[llength $nets] != [llength $cell_ports]} {
        error "preamp: the schematic's line '$line' does not give $cell its ports"
    }
    if {$cell eq "pre_cap"} {
        lassign [lmap p {CT CB SUB} { lindex $nets [lsearch -exact $cell_ports $p] }] ct cb sub
        if {$cb ne $sub} { error "preamp: $inst has CB on $cb and SUB on $sub; its plates are tied to its ring here" }
        dict set caps $inst [list $ct $sub]
        continue
    }
    if {[dict exists $rows $cell]} {
        error "preamp: the schematic's row '$line' is not one instance of $cell with its ports"
    }
    dict set rows $cell [list $inst [lmap p $cell_ports n $nets { list $p $n }]]
}
if {[lsort [dict keys $rows]] ne [lsort [concat $upper_cells $lower_cells]]} {
    error "preamp: the schematic's rows [dict keys $rows] are not the column's"
}

tile::new_cell preamp
set upper {}; set lower {}
foreach cell $upper_cells { lappend upper $cell {*}[dict get $rows $cell] }
foreach cell $lower_cells { lappend lower $cell {*}[dict get $rows $cell] }
set ch [tile::channel_rows [list $upper] [list $lower] $ports $probes [list gap $gap straight 1]]
set through [dict get $ch straight]
lassign [tile::extent] - ybot

# where each net's vertical ends below: its lowest bus
set lowest {}
dict for {cell row} $rows {
    lassign $row inst items
    lassign [dict get $ch at $inst] - ox oy
    foreach item $items {
        lassign $item port net
        set y [expr {$oy + [lindex [tile::port_xy $cell $port] 1]}]
        if {![dict exists $lowest $net] || $y < [dict get $lowest $net]} { dict set lowest $net $y }
    }
}

# OUTPUT CAPACITORS
# side by side a gap under the column, split under the middle of their top
# plates' verticals, the left one on the left vertical
if {[dict size $caps] != 2} { error "preamp: the schematic has [dict size $caps] capacitors, not two" }
dict for {inst nets} $caps {
    foreach net $nets {
        if {![dict exists $through $net]} { error "preamp: $net of $inst has no straight vertical" }
    }
}
set order [lsort -real -index 1 [lmap {inst nets} $caps { list $inst [dict get $through [lindex $nets 0]] }]]
lassign [tile::cell_bbox pre_cap] cx0 - cx1 cy1
lassign [tile::port_xy pre_cap CT] ctx cty
lassign [tile::port_xy pre_cap SUB] sx sy
set split [tile::grid [expr {([lindex $order 0 1] + [lindex $order 1 1]) / 2.0}] floor]
set oy [expr {$ybot - $gap - $cy1}]
set yjog [expr {$ybot - $gap / 2.0}]       ;# Metal4 jogs between the column and the rings
set yband [expr {$oy + $cy1 - 0.2}]        ;# the rings' top bands
set jogs {}
foreach item $order ox [list [expr {$split - $gap / 2.0 - $cx1}] [expr {$split + $gap / 2.0 - $cx0}]] {
    lassign $item inst xnet
    lassign [dict get $caps $inst] ct sub
    tile::place pre_cap $inst $ox $oy

    # top plates: a via stack from TopMetal2 down to Metal4, a Metal4 jog
    # up and across to the vertical of CT's net, which runs on down to it
    set xc [expr {$ox + $ctx}]; set yc [expr {$oy + $cty + $ct_dy}]
    tile::via_stack "${inst}_ct" $xc $yc metal7 metal4
    tile::rect metal4 [expr {$xc - 0.15}] $yc [expr {$xc + 0.15}] [expr {$yjog + 0.15}]
    tile::rect metal4 [expr {min($xc, $xnet) - 0.15}] [expr {$yjog - 0.15}] [expr {max($xc, $xnet) + 0.15}] [expr {$yjog + 0.15}]
    tile::place via_m3m4 "${inst}_ctj" $xnet $yjog
    tile::rect metal3 [expr {$xnet - 0.1}] [expr {$yjog - 0.145}] [expr {$xnet + 0.1}] [expr {[dict get $lowest $ct] + 0.145}]
    lappend jogs [list $inst [expr {min($xc, $xnet)}] [expr {max($xc, $xnet)}]]

    # CB to the ring, as the oscillator's ctime: a Metal5 strap from the
    # lower-left dummy's plate out over the ring's left band, a via stack
    # down to it there
    set xs [expr {$ox + $sx}]; set ys [expr {$oy + $sy + 1.3}]
    tile::rect metal5 [expr {$xs - 0.2}] [expr {$ys - 0.3}] $ox [expr {$ys + 0.3}]
    tile::via_stack "${inst}_cb" $xs $ys metal5 metal1
    tile::via12 "${inst}_sub" [expr {$ox + $cx0 + 2.0}] $yband
}
lassign $jogs a b
if {[lindex $a 2] + 1.0 > [lindex $b 1]} { error "preamp: the jogs of [lindex $a 0] and [lindex $b 0] meet" }

# the rings: a Metal2 strap along both top bands, and the vertical of their
# net on down to it
set sub [lsort -unique [lmap {inst nets} $caps { lindex $nets 1 }]]
if {[llength $sub] != 1} { error "preamp: the capacitors' rings are on the nets $sub, not one" }
set x0 [expr {$split - $gap / 2.0 - $cx1 + $cx0 + 0.2}]
set x1 [expr {$split + $gap / 2.0 - $cx0 + $cx1 - 0.2}]
set xsub [dict get $through $sub]
if {$xsub < $x0 + 0.2 || $xsub > $x1 - 0.2} { error "preamp: the vertical of $sub misses the capacitors' rings" }
tile::rect metal2 $x0 [expr {$yband - 0.15}] $x1 [expr {$yband + 0.15}]
tile::place via_m2m3 sub_strap $xsub $yband
tile::rect metal3 [expr {$xsub - 0.1}] [expr {$yband - 0.145}] [expr {$xsub + 0.1}] [expr {[dict get $lowest $sub] + 0.145}]
save preamp
