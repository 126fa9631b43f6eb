# bias_parts.tcl: the sub-cells of the bias cell's top, read by both its
# netlister (netlist::bias, schematic/bias.tcl) and its layout
# (layout/cells/bias.tcl), so that an instance or a connection is written
# once. A row is INSTANCE CELL PORTS, in the layout's order left to right;
# PORTS is PORT NET LAYER triples in the order of the sub-cell's .subckt
# line, LAYER the one the layout drops the port from to its net's track.
# The netlister writes the instances in the order of their names.

namespace eval biasdev {}

# parts -- the bias top's rows: the start-up's weak pull-up MIP (su_long)
# and its inverter pair (su_p, su_n) around the mirror (pcore) and the
# level-shift diode (ncore), the start-up's sense npn QS (npn1), then R_P
# (rptat) and the delta-VBE array (qarray). The start-up compares currents:
# MIP, from VDDD with its gate on X, pulls EN1 up; QS, its base on A as
# Q1's, sinks a copy of Q1's current from EN1, more than MIP gives while the
# core runs and less while it is off, so EN1 is low only while the core
# runs, and while it is high MS pulls X up. No capacitor sits on
# GP: the start-up must work at DC, through no capacitor (the plan, section
# 2). The 0.92 pF MiM capacitor that stood there at 788f2d5 to df3f61e
# started the core through its coupling on a fast supply ramp, with or
# without the start-up branch (doc/bias.md)
proc biasdev::parts {} {
    return {
        X5 su_long {S VDDD metal1 G X metal1 D EN1 metal1 B VDDD metal1}
        X3 su_p    {S VDDD metal2 X X metal2 EN1 EN1 metal2 EN2 EN2 metal2 B VDDD metal1}
        X1 pcore   {S VDDD metal2 X X metal2 IOUT IOUT metal2 GP GP metal2 B VDDD metal1}
        X2 ncore   {X X metal2 A A metal2 B VSS metal1}
        X4 su_n    {VSS VSS metal2 EN2 EN2 metal2 EN1 EN1 metal2 B VSS metal1}
        X8 npn1    {C EN1 metal1 B A metal1 E VSS metal2 SUB VSS metal1}
        X6 rptat   {A E2 metal1 B VSS metal1 SUB VSS metal1}
        X7 qarray  {A A metal3 C2 GP metal3 E2 E2 metal2 VSS VSS metal1}
    }
}
