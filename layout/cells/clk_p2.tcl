# clk_p2: the clock generator's starving legs, pfet_l2 mirrors of the bias
# cell's GP, in one row as the device table clkdev::p2 lists them (the two
# stages' halves interleaved A B B A, so that the two gaps match); one dummy
# a row end, in its own n-tap ring tied to the VDDD bus. Ports VDDD GP S1 S2
# (the schematic's, netlist::clk_p2). Run by build.tcl inside Magic after
# tile.tcl and build/params.tcl.

source $root/schematic/clock_devices.tcl
source $root/schematic/netlist.tcl
set pitch 3.1   ;# 2.68 um actives, 0.42 um of field between them
set devs [clkdev::p2]
# the ports are the schematic's, as its netlister writes them
set ports [tile::subckt_ports [netlist::clk_p2]]
lassign [tile::table_nets $devs VDDD $ports] below above
tile::new_cell clk_p2
tile::table_row pfet_l2 ntap VDDD $pitch $devs $below $above $ports
save clk_p2
