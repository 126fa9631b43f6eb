# bias: the delta-VBE bias cell on VDDD, from its sub-cells (each in its own
# ring) in one row, wired below them: each port drops on Metal3 to a Metal2
# track of its net in a channel under the row. The sub-cells, their order
# and their ports' nets and layers are the rows of biasdev::parts
# (schematic/bias_parts.tcl, which the netlister reads too); a net gets a
# track only if a sub-cell touches it. Ports IOUT VDDD VSS GP (the PMOS gate
# that the oscillator mirrors); the probed inner nets X A E2 EN1 EN2 are
# labelled on their tracks.
# Run by build.tcl inside Magic; reads the sub-cells' build/mag views.

source $root/schematic/bias_parts.tcl
# the tracks top down, supplies nearest the row; a net of the table that is
# not here is an error, so that no port is left unwired
set track_order {VDDD VSS IOUT GP X A E2 EN1 EN2}
set subs {}
set used {}
foreach {inst cell ports} [biasdev::parts] {
    if {[llength $ports] % 3} { error "bias: $inst ($cell): ports are not PORT NET LAYER triples" }
    lappend subs $cell $ports
    foreach {port net layer} $ports {
        if {$net ni $track_order} { error "bias: $inst ($cell) port $port: net $net has no place in track_order" }
        if {$net ni $used} { lappend used $net }
    }
}
set nets [lmap net $track_order { if {$net ni $used} continue; set net }]
set gap 1.0          ;# between rings: NWell space 0.62 um, tap to NWell 0.24 um
set bus_step 0.6     ;# drops from one cell's bus ports, spread along the buses

tile::new_cell bias
set x 0.0
set drops {}
foreach {cell ports} $subs {
    lassign [tile::cell_bbox $cell] bx0 by0 bx1 by1
    set ox [expr {$x - $bx0}]
    set oy [expr {-$by0}]
    tile::place $cell $cell $ox $oy
    set k 0
    foreach {port net layer} $ports {
        lassign [tile::port_xy $cell $port] px py
        set dx 0.0
        if {$layer eq "metal2"} { set dx [expr {$k * $bus_step}]; incr k }
        lappend drops [list "${cell}_$port" $net $layer [expr {$ox + $px + $dx}] [expr {$oy + $py}]]
    }
    set x [expr {$x + ($bx1 - $bx0) + $gap}]
}
# one Metal2 track a net under the row
set track {}
set t 0
foreach net $nets {
    dict set track $net [expr {-1.0 - $t * 0.6}]
    incr t
}
foreach d $drops {
    lassign $d name net layer px py
    tile::drop $name $layer $px $py [dict get $track $net]
}
foreach net $nets {
    set xs [lmap d $drops { if {[lindex $d 1] ne $net} continue; lindex $d 3 }]
    set y [dict get $track $net]
    set x0 [expr {min(0.0, [tcl::mathfunc::min {*}$xs]) - 1.0}]
    tile::rect metal2 $x0 [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    set lx [expr {$x0 + 0.2}]
    switch -- $net {
        IOUT { tile::port IOUT 1 metal2 $lx $y }
        VDDD { tile::port VDDD 2 metal2 $lx $y }
        VSS  { tile::port VSS 3 metal2 $lx $y }
        GP   { tile::port GP 4 metal2 $lx $y }
        default { tile::netlabel $net metal2 $lx $y }
    }
}
save bias
