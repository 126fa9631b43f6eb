# pre_p1: the preamplifier's side 1 load M7, pfet_long fingers two in series
# (M7a on VDDA, M7b on PO1) in one row, as the device table predev::p1 lists
# them (schematic/preamp_devices.tcl, which the netlister reads too); one
# dummy a row end, in its own n-tap ring tied to the VDDA bus. Ports: the
# schematic's (netlist::pre_p1). Run by build.tcl inside Magic after
# tile.tcl and build/params.tcl.

source $root/schematic/netlist.tcl
set pitch 11.0   ;# 0.32 um of field between the fingers' actives (Act.b 0.21)
set devs [predev::p1]
set ports [tile::subckt_ports [netlist::pre_p1]]
lassign [tile::table_nets $devs VDDA $ports] below above
tile::new_cell pre_p1
tile::table_row pfet_long ntap VDDA $pitch $devs $below $above $ports
save pre_p1
