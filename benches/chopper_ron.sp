chopper_ron: on-resistance of the input chopper's conducting pair on phase 1, INP and INN at V_CM, and its thermal noise
* signoff supplies models, .temp and the cell. The readout netlist is
* included for its .csparam line chop_vcm_v, the sizing's V_CM.
.param vdd = 1.2
.csparam isweep = 1e-6

* phase 1 on; INP and INN held at V_CM; a current from G2 into G1
* returns through both conducting switches and the two sources
Vp1 p1 0 dc {vdd}
Vp2 p2 0 dc 0
Vinp inp 0 dc 0
Vinn inn 0 dc 0
Id g2 g1 dc 0
Xdut 0 inp inn g1 g2 p1 p2 chopper
.include $ROOT/build/spice/readout.spice
* temperature probe: T = 27 + (V - 1 V) / 1 mV
Itp 0 tp dc 1m
Rtp tp 0 1k tprobe
.model tprobe r (tc1=1e-3 tnom=27)

.control
alter vinp dc = chop_vcm_v
alter vinn dc = chop_vcm_v
let ineg = -isweep
dc id $&ineg $&isweep $&isweep
let n = length(v(g1)) - 1
let dv = (v(g1)[n] - v(g2)[n]) - (v(g1)[0] - v(g2)[0])
let ron_kohm = dv/(2*isweep)/1e3
let temp_c = 27 + (v(tp)[0] - 1)/1e-3
let vn_nv = sqrt(4*1.380649e-23*(temp_c + 273.15)*ron_kohm*1e3)*1e9
let vcm_v = v(inp)[0]
echo "vcm_v = $&vcm_v"
echo "temp_c = $&temp_c"
echo "ron_kohm = $&ron_kohm"
echo "vn_nv = $&vn_nv"
rusage time
.endc
.end
