# clk_nu: the clock generator's NMOS unit fingers in one row, as the device
# table clkdev::nu lists them (schematic/clock_devices.tcl, which the
# netlister reads too): input inverter, NOR pull-downs, phase inverters and
# drivers, the starved inverters' pull-downs and the buffers after the long
# inverters; one dummy a row end, in its own p-tap ring tied to the VSS bus.
# Ports: the schematic's (netlist::clk_nu); one that no device of the
# table touches gets a bus of its own.
# Buses in the order of clkdev::gate_buses and clkdev::sd_buses, which keep
# each phase's delay nodes away from the other phase's nets.
# Run by build.tcl inside Magic after tile.tcl and build/params.tcl.

source $root/schematic/clock_devices.tcl
source $root/schematic/netlist.tcl
set pitch 1.6   ;# 0.42 um of field between actives, room for via pads
set devs [clkdev::nu]
# the ports are the schematic's, as its netlister writes them
set ports [tile::subckt_ports [netlist::clk_nu]]
lassign [tile::table_nets $devs VSS $ports] below above
set below [clkdev::ordered $below [clkdev::sd_buses VSS]]
set above [clkdev::ordered $above [clkdev::gate_buses]]
tile::new_cell clk_nu
tile::table_row nfet_unit ptap VSS $pitch $devs $below $above $ports
save clk_nu
