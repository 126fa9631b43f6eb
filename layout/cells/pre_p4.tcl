# pre_p4: the preamplifier's CM diode MCD and side 2 CMFB trim M10,
# pfet_long fingers two in series, in one row as the device table predev::p4
# lists them (schematic/preamp_devices.tcl, which the netlister reads too);
# one dummy a row end, in its own n-tap ring tied to the VDDA bus. Ports:
# the schematic's (netlist::pre_p4). Run by build.tcl inside Magic after
# tile.tcl and build/params.tcl.

source $root/schematic/netlist.tcl
set pitch 11.0   ;# 0.32 um of field between the fingers' actives (Act.b 0.21)
set devs [predev::p4]
set ports [tile::subckt_ports [netlist::pre_p4]]
lassign [tile::table_nets $devs VDDA $ports] below above
tile::new_cell pre_p4
tile::table_row pfet_long ntap VDDA $pitch $devs $below $above $ports
save pre_p4
