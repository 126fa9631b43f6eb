pair_op: one input-pair sg13_lv_pmos at the sizing's bias; gm, gm/ID and I_spec for the sizing cross-check
* The sizing's numbers come from sizing_params.sp beside this deck: .param
* lines written from build/params.tcl (tests/test_sizing.py writes it), so no
* sizing number is typed here. Run in a folder holding the kit's .spiceinit,
* with PDK=ihp-sg13g2: ngspice -b pair_op.sp
.lib cornerMOSlv.lib mos_tt
.include sizing_params.sp
.temp 27

.param id_a = {pair_in_id_ua*1e-6}
.param w_unit = {pfet_unit_w*1e-6}
.param l_unit = {pfet_unit_l*1e-6}
.csparam nf_c = {pair_in_nf}
.csparam wl_unit_c = {pfet_unit_w/pfet_unit_l}

* Bench levels, not sizing outputs. The tail source feeds the source node as
* in the pair; bulk sits on the source, the pair's own n-well, so there is no
* body effect. Gate at 0.5 V puts the source near 0.8 V, leaving the tail
* 0.4 V below 1.2 V; drain at 0.4 V gives VSD near 0.4 V, four times the
* 4 UT a weak-inversion device needs to saturate, and about what 1.2 V leaves
* the pair beside a tail and a weak-inversion NMOS load.
.param vdd_v = 1.2
.param vg_v = 0.5
.param vd_v = 0.4

Vdd vdd 0 {vdd_v}
Itail vdd s dc {id_a}
Vg g 0 dc {vg_v}
Vd d 0 dc {vd_v}
XM1 d g s s sg13_lv_pmos w={w_unit} l={l_unit} ng=1 m={pair_in_nf}

.control
save all @n.xm1.nsg13_lv_pmos[gm] @n.xm1.nsg13_lv_pmos[ids]
op
* The PSP instance's own gm and ids (OSDI operating-point values, m included).
let id_ua = @n.xm1.nsg13_lv_pmos[ids]*1e6
let gm_us = @n.xm1.nsg13_lv_pmos[gm]*1e6
let gmid_per_v = gm_us/id_ua
let vsg_v = v(s)-v(g)
let vsd_v = v(s)-v(d)
echo "id_ua = $&id_ua"
echo "gm_us = $&gm_us"
echo "gmid_per_v = $&gmid_per_v"
echo "vsg_v = $&vsg_v"
echo "vsd_v = $&vsd_v"
* Specific current: in the EKV interpolation gm/ID falls to half its
* weak-inversion plateau at IC = 2, so ID there is 2 I_spec W/L. The sweep
* starts at IC near 0.003 (the plateau) and ends past IC = 2.
dc itail 20n 40u 20n
let ids_a = @n.xm1.nsg13_lv_pmos[ids]
let gmid = @n.xm1.nsg13_lv_pmos[gm]/ids_a
let gmid_rel = gmid/vecmax(gmid)
meas dc ihalf_a find ids_a when gmid_rel=0.5
let gmid_max_per_v = vecmax(gmid)
let ispec_sq_ua = ihalf_a/2/(nf_c*wl_unit_c)*1e6
echo "gmid_max_per_v = $&gmid_max_per_v"
echo "ispec_sq_ua = $&ispec_sq_ua"
.endc
.end
