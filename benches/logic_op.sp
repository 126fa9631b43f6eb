logic_op: one pfet_unit finger's current at mid supply and one nfet_unit finger's off current, the clock path's logic drive and leakage
* tests/test_logic_op.py adds the corner's .lib and .temp lines.
Vs s 0 1.2
Vg g 0 0.6
Vd d 0 0.6
XM d g s s sg13_lv_pmos w=2u l=0.5u ng=1 m=1
Vdn dn 0 1.2
XN dn 0 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

.control
op
let i_mid_ua = i(vd)*1e6
let i_off_na = -i(vdn)*1e9
echo "i_mid_ua = $&i_mid_ua"
echo "i_off_na = $&i_off_na"
.endc
.end
