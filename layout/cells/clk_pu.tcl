# clk_pu: the clock generator's PMOS unit fingers in one row, as the device
# table clkdev::pu lists them (schematic/clock_devices.tcl, which the
# netlister reads too): input inverter, NOR pull-up stacks, phase inverters
# and drivers, the starved inverters' switches and the buffers after the
# long inverters; one dummy a row end, in its own n-tap ring tied to the
# VDDD bus. Ports: the schematic's (netlist::clk_pu); one that no device
# of the table touches gets a bus of its own.
# Buses in the order of clkdev::gate_buses and clkdev::sd_buses, which keep
# each phase's delay nodes away from the other phase's nets.
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

source $root/schematic/clock_devices.tcl
source $root/schematic/netlist.tcl
set pitch 1.6   ;# 0.42 um of field between actives, room for via pads
set devs [clkdev::pu]
# the ports are the schematic's, as its netlister writes them
set ports [tile::subckt_ports [netlist::clk_pu]]
lassign [tile::table_nets $devs VDDD $ports] below above
set below [clkdev::ordered $below [clkdev::sd_buses VDDD]]
set above [clkdev::ordered $above [clkdev::gate_buses]]
tile::new_cell clk_pu
tile::table_row pfet_unit ntap VDDD $pitch $devs $below $above $ports
save clk_pu
