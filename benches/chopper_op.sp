chopper_op: one nfet_unit switch's on-resistance at V_CM, and the input pair's VGS with its source at the tail's least level
* tests/test_sizing_chopper.py adds the corner's .lib and .temp lines and
* the sizing's .param lines vcm_v, tail_v, pair_id_a and pair_m.
.param vdd = 1.2

* switch on: gate at VDD, source and drain at V_CM, bulk on VSS
Vg g 0 {vdd}
Vs s 0 {vcm_v}
Vd d 0 {vcm_v}
XS d g s 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
* pair device, diode-connected at its current, source at the tail's least level
Vt t 0 {tail_v}
Ip 0 p {pair_id_a}
XP p p t 0 sg13_lv_nmos w=2u l=2u ng=1 m={pair_m}

.control
save all @n.xs.nsg13_lv_nmos[gds]
op
let ron_kohm = 1/@n.xs.nsg13_lv_nmos[gds]/1e3
let vgs_pair_v = v(p) - v(t)
echo "ron_kohm = $&ron_kohm"
echo "vgs_pair_v = $&vgs_pair_v"
rusage time
.endc
.end
