passives_op: one long rhigh and one long rppd segment, the PTAT string and the timing capacitance, tt, 27 C
* Run with the kit's .spiceinit, rptat.spice and ctime.spice (schematic/netlist.tcl) and
* sizing_params.sp (.param lines of build/params.tcl) beside it, PDK=ihp-sg13g2: ngspice -b passives_op.sp
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sizing_params.sp
.include rptat.spice
.include ctime.spice
.temp 27

* leaves, ring on ground
Vh h 0 dc 1
XRH h 0 0 rhigh w={rhigh_long_w*1e-6} l={rhigh_long_l*1e-6} m=1 b=0
Vp p 0 dc 1
XRP p 0 0 rppd w={rppd_long_w*1e-6} l={rppd_long_l*1e-6} m=1 b=0
* string, ring on ground
Vr a 0 dc 1
XR a 0 0 rptat
* capacitor: top plate driven, bottom plate and ring on ground
Vc ct 0 dc 0 ac 1
XC ct 0 0 ctime

.control
op
let rh_kohm = 1/abs(i(vh))/1e3
let rp_kohm = 1/abs(i(vp))/1e3
let r_kohm = 1/abs(i(vr))/1e3
echo "rhigh_long_kohm = $&rh_kohm"
echo "rppd_long_kohm = $&rp_kohm"
echo "rptat_kohm = $&r_kohm"
ac lin 1 100k 100k
let c_pf = abs(imag(i(vc)))/(2*pi*100e3)*1e12
echo "ctime_pf = $&c_pf"
rusage time
.endc
.end
