npn1_op: VBE of the npn1 cell, diode connected (C = B) at the bias current, tt, 27 C
* Run in a folder holding the kit's .spiceinit and the netlist npn1.spice
* (schematic/netlist.tcl), with PDK=ihp-sg13g2:
* ngspice -b npn1_op.sp
.lib cornerHBT.lib hbt_typ
.include npn1.spice
.temp 27
.param ibias_na = 100

* the current into collector and base together; emitter and ring on ground
Ib 0 cb dc {ibias_na*1e-9}
XQ cb cb 0 0 npn1

.control
op
let vbe_v = v(cb)
echo "vbe_v = $&vbe_v"
.endc
.end
