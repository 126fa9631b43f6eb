# preamp: the preamplifier on VDDA, from its rows (each in its own ring):
# one column, the PMOS rows over the channel and the NMOS rows under it,
# each net a straight Metal3 vertical through its buses
# (tile::channel_rows). The rows, the nets on their ports and the cell's
# ports are the schematic's (netlist::preamp); the inner nets VBP CM D1 D2
# are labelled on their verticals for the probes. Run by build.tcl inside
# Magic; reads the rows' build/mag views.

source $root/schematic/netlist.tcl
set probes {VBP CM D1 D2}
set gap 1.0   ;# between rings: NWell space 0.62 um, tap to NWell 0.24 um
# the column from the channel outwards
set upper_cells {pre_p1 pre_p2 pre_p3 pre_p4}
set lower_cells {pre_n1 pre_n2 pre_n3}

# each row of the schematic as {PORT NET} items, its ports as built
set text [netlist::preamp]
set ports [tile::subckt_ports $text]
set rows {}   ;# cell -> {inst items}
foreach line [split $text \n] {
    if {![regexp {^(X\S+)\s+(.*\S)\s+(\S+)$} $line - inst nets cell]} continue
    set cell_ports [tile::subckt_ports [netlist::$cell]]
    if {[tile::cell_ports $cell] ne $cell_ports} {
        error "preamp: $cell was built with the ports [tile::cell_ports $cell], its schematic has $cell_ports"
    }
    if {[llength $nets] != [llength $cell_ports] || [dict exists $rows $cell]} {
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
tile::channel_rows [list $upper] [list $lower] $ports $probes [list gap $gap straight 1]
save preamp
