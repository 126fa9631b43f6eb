# pre_n3: the preamplifier's output capacitors MCO1 MCO2 (A B B A): nfet_l2
# gates in one row, as the device table predev::n3 lists them
# (schematic/preamp_devices.tcl, which the netlister reads too); one dummy a
# row end, in its own p-tap ring tied to the VSS bus. Ports: the schematic's
# (netlist::pre_n3). Run by build.tcl inside Magic after tile.tcl and
# build/params.tcl.

source $root/schematic/netlist.tcl
set pitch 3.1   ;# 2.68 um actives, 0.42 um of field between them
set devs [predev::n3]
set ports [tile::subckt_ports [netlist::pre_n3]]
lassign [tile::table_nets $devs VSS $ports] below above
tile::new_cell pre_n3
tile::table_row nfet_l2 ptap VSS $pitch $devs $below $above $ports
save pre_n3
