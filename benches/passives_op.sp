passives_op: PTAT string resistance and timing capacitance of the netlisted cells, tt, for the sizing cross-check
* Run in a folder holding the kit's .spiceinit and the netlists rptat.spice
* and ctime.spice (schematic/netlist.tcl), with PDK=ihp-sg13g2:
* ngspice -b passives_op.sp
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include rptat.spice
.include ctime.spice
.temp 27

* the string between its ends, the ring on ground; 1 V across it
Vr a 0 dc 1
XR a 0 0 rptat
* the capacitor's top plate driven, bottom plate and ring on ground
Vc ct 0 dc 0 ac 1
XC ct 0 0 ctime

.control
op
let r_kohm = 1/abs(i(vr))/1e3
echo "rptat_kohm = $&r_kohm"
ac lin 1 100k 100k
let c_pf = abs(imag(i(vc)))/(2*pi*100e3)*1e12
echo "ctime_pf = $&c_pf"
.endc
.end
