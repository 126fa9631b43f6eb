# osc_pu: the oscillator's unit PMOS fingers in one row, as the device
# table oscdev::pu lists them (schematic/osc_devices.tcl, which the
# netlister reads too); one dummy a row end, in its own n-tap ring tied to
# the VDDD bus. Ports: the schematic's (netlist::osc_pu).
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

source $root/schematic/osc_devices.tcl
source $root/schematic/netlist.tcl
set pitch 1.6   ;# 0.42 um of field between actives, room for via pads
set devs [oscdev::pu]
set ports [tile::subckt_ports [netlist::osc_pu]]
lassign [tile::table_nets $devs VDDD $ports] below above
tile::new_cell osc_pu
tile::table_row pfet_unit ntap VDDD $pitch $devs $below $above $ports
save osc_pu
