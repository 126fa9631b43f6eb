# pre_n2: the preamplifier's cascodes M3 M4 (A B B A) between each side's
# CMFB pair and its tail: nfet_l2 fingers in one row, as the device table
# predev::n2 lists them (schematic/preamp_devices.tcl, which the netlister
# reads too); one dummy a row end, in its own p-tap ring tied to the VSS
# bus. Ports: the schematic's (netlist::pre_n2). Run by build.tcl inside
# Magic after tile.tcl and build/params.tcl.

source $root/schematic/netlist.tcl
set pitch 3.1   ;# 2.68 um actives, 0.42 um of field between them
set devs [predev::n2]
set ports [tile::subckt_ports [netlist::pre_n2]]
lassign [tile::table_nets $devs VSS $ports] below above
tile::new_cell pre_n2
tile::table_row nfet_l2 ptap VSS $pitch $devs $below $above $ports
save pre_n2
