# chopper: the input chopper's four switches (nfet_unit) in one row, as the
# device table chopdev::row lists them (schematic/chopper.tcl, which the
# netlister reads too); one dummy a row end, in its own p-tap ring tied to
# the VSS bus. Ports: the schematic's (netlist::chopper).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

# the netlister sources every block's file, schematic/chopper.tcl among them
source $root/schematic/netlist.tcl
set pitch 1.6   ;# 0.42 um of field between actives, room for via pads

# chopper_nets -- the buses of a row whose SUPPLY reaches no source or
# drain, only the bulk: tile::table_nets refuses such a row, so the supply
# gets the bus nearest the row here, for the ring to be tied to, and the
# other nets follow table_nets' order. Every net of the table must be a
# port and the supply none of its terminals. Returns {below above}.
proc chopper_nets {devs supply ports} {
    if {$supply ni $ports} { error "chopper_nets: the supply $supply is not a port" }
    set gates {}; set sd {}
    foreach {dev s d g m} $devs {
        if {![string is integer -strict $m] || $m < 1} { error "chopper_nets: $dev has '$m' fingers" }
        if {$g ni $gates} { lappend gates $g }
        foreach net [list $s $d] { if {$net ni $sd} { lappend sd $net } }
    }
    foreach net [concat $gates $sd] {
        if {$net eq $supply} { error "chopper_nets: a switch has a terminal on the supply $supply" }
        if {$net ni $ports} { error "chopper_nets: $net is not a port" }
    }
    set below [list $supply]
    foreach net $sd { if {$net ni $gates} { lappend below $net } }
    foreach net $ports { if {$net ni $below && $net ni $gates} { lappend below $net } }
    return [list $below $gates]
}

set devs [chopdev::row]
set ports [tile::subckt_ports [netlist::chopper]]
lassign [chopper_nets $devs VSS $ports] below above
tile::new_cell chopper
tile::table_row nfet_unit ptap VSS $pitch $devs $below $above $ports
save chopper
