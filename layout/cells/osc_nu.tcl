# osc_nu: the oscillator's NMOS unit fingers in one row, as the device
# table oscdev::nu lists them (schematic/osc_devices.tcl, which the
# netlister reads too); one dummy a row end, in its own p-tap ring tied to
# the VSS bus. Ports: the schematic's (netlist::osc_nu).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

source $root/schematic/osc_devices.tcl
source $root/schematic/netlist.tcl
set pitch 1.6   ;# 0.42 um of field between actives, room for via pads
set devs [oscdev::nu]
set ports [tile::subckt_ports [netlist::osc_nu]]
lassign [tile::table_nets $devs VSS $ports] below above
tile::new_cell osc_nu
tile::table_row nfet_unit ptap VSS $pitch $devs $below $above $ports
save osc_nu
