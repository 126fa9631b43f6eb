# clkgen: the two-phase non-overlapping clock generator on VDDD, from its
# sub-cells (each in its own ring): one column of rows, the oscillator's
# long PMOS osc_pl over the unit PMOS row clk_pu, the unit NMOS row clk_nu
# and the long NMOS osc_nl under it, each net a straight Metal3 vertical
# through its buses (tile::channel_rows); the starving legs clk_p2 turned
# upright beside the column, tied to it by Metal4 jumpers (tile::jumper).
# Ports VDDD VSS GP PH1 P1 P1B P2 P2B; the probed inner nets M1 M2 D1 D2
# are labelled on their verticals. Run by build.tcl inside Magic; reads the
# sub-cells' build/mag views.

set ports {VDDD VSS GP PH1 P1 P1B P2 P2B}
set probes {M1 M2 D1 D2}
set gap 1.0          ;# between rings: NWell space 0.62 um, tap to NWell 0.24 um
# the long inverters' ports, named as in the oscillator, on the nets of the
# clock generator (netlist::clkgen)
set long_nets {N31 M1 N32 M2 N41 E1 N42 E2}

tile::new_cell clkgen

# the column from the channel outwards, up (X2 X4) and down (X3 X5), and
# every cell's ports as built from the device tables
# (schematic/clock_devices.tcl), each a Metal2 bus: {PORT NET} items
set column {clk_pu X2 {} osc_pl X4 long clk_nu X3 {} osc_nl X5 long}
set items {}
foreach {cell inst map} $column {
    set m [expr {$map eq "long" ? $long_nets : {}}]
    dict set items $inst [lmap p [tile::cell_ports $cell] {
        list $p [expr {[dict exists $m $p] ? [dict get $m $p] : $p}]
    }]
}
# each net of the legs joins the first cell of the column that has it by
# a jumper from that cell's bus; a net that only one cell of the column
# has leaves the column's routing (a lone bus needs no vertical)
set legs [tile::cell_ports clk_p2]
set joins {}   ;# net -> {inst port}
foreach net $legs {
    set holders {}   ;# {inst port} of each bus of the net in the column
    foreach {cell inst -} $column {
        foreach it [dict get $items $inst] {
            if {[lindex $it 1] eq $net} { lappend holders [list $inst [lindex $it 0]] }
        }
    }
    if {$holders eq ""} continue
    dict set joins $net [lindex $holders 0]
    if {[llength $holders] == 1} {
        lassign [lindex $holders 0] inst port
        dict set items $inst [lsearch -all -inline -exact -not [dict get $items $inst] [list $port $net]]
    }
}
set upper {}; set lower {}
set column_nets {}
foreach {cell inst -} $column {
    set row [expr {$inst in {X2 X4} ? "upper" : "lower"}]
    lappend $row $cell $inst [dict get $items $inst]
    foreach it [dict get $items $inst] { lappend column_nets [lindex $it 1] }
}
# ports on the column's verticals; the others are the legs' alone
set routed [lmap p $ports { if {$p ni $column_nets} continue; set p }]
set ch [tile::channel_rows [list $upper] [list $lower] $routed $probes [list gap $gap straight 1]]

# the legs turned by 90 (their row upright, the buses below it now on its
# left), a gap right of the column, centred on it: a point (x, y) of
# clk_p2 lands on (X + y, Y - x)
lassign [tile::extent] cx0 cy0 cx1 cy1
lassign [tile::cell_bbox clk_p2] bx0 by0 bx1 by1
set X [expr {$cx1 + $gap - $by0}]
set Y [tile::grid [expr {($cy0 + $cy1) / 2.0 + ($bx0 + $bx1) / 2.0}] floor]
tile::place clk_p2 X1 $X $Y 90
set taken [dict get $ch taken]
set k [llength $routed]
set straps {}   ;# the jumpers' heights
foreach net $legs {
    lassign [tile::port_xy clk_p2 $net] px py
    lassign [tile::bus_span clk_p2 $net] sx0 sx1
    set xb [expr {$X + $py}]
    set ylo [expr {$Y - $sx1 + 0.4}]; set yhi [expr {$Y - $sx0 - 0.4}]
    if {$net in $ports && $net ni $routed} {
        tile::port $net [incr k] metal2 $xb [tile::grid [expr {($ylo + $yhi) / 2.0}] floor]
    }
    if {![dict exists $joins $net]} continue
    lassign [dict get $joins $net] inst port
    lassign [dict get $ch at $inst] cell ox oy
    lassign [tile::port_xy $cell $port] - qy
    lassign [tile::bus_span $cell $port] qx0 qx1
    set y [expr {$oy + $qy}]
    if {$y < $ylo || $y > $yhi} { error "clkgen: the bus $port of $inst at y $y um misses the legs' $net bus" }
    foreach t $straps {
        if {abs($t - $y) < 0.6 - 1e-6} { error "clkgen: the jumpers at y $t and $y um are too close" }
    }
    lappend straps $y
    # the jumper's foot: the point of the bus nearest its right end clear
    # of every vertical (the via stack's Metal3 pad keeps Metal3's space)
    set xa [expr {$ox + $qx1 - 0.4}]
    while {[lsearch -exact [lmap t $taken { expr {abs($t - $xa) < 0.6 - 1e-6} }] 1] >= 0} {
        set xa [expr {$xa - 0.6}]
    }
    if {$xa < $ox + $qx0 + 0.4} { error "clkgen: no room on the bus $port of $inst for a jumper" }
    lappend taken $xa
    tile::jumper "j_$net" $xa $xb $y
}
save clkgen
