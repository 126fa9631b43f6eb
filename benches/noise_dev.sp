noise_dev: one NMOS and one PMOS of eight L 2 um fingers at 0.545 uA, white and 1/f input noise and gm, for the preamplifier's sizing
* tests/test_sizing_preamp.py adds the corner's .lib and .temp lines (sf, 85 C).
* Each drain sits on a noiseless load from a 1.2 V rail, 0.6 V below it at
* 0.545 uA; the gates are found by a DC sweep.
.param id = 0.545u
Vsn sn 0 1.2
Rln sn dn {0.6/id} noisy=0
Vgn gn 0 dc 0.2 ac 1
XN dn gn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=8
Vsp sp 0 -1.2
Rlp dp sp {0.6/id} noisy=0
Vgp gp 0 dc -0.2 ac 1
XP dp gp 0 0 sg13_lv_pmos w=2u l=2u ng=1 m=8

.control
let target = 0.545e-6
dc vgn 0 0.8 1m
let idn = abs(i(vsn))
meas dc vgn_v find v(gn) when idn=target
set vg_n = "$&vgn_v"
dc vgp 0 -0.8 -1m
let idp = abs(i(vsp))
meas dc vgp_v find v(gp) when idp=target
set vg_p = "$&vgp_v"
alter vgn dc = $vg_n
alter vgp dc = $vg_p
op
let n_gm_us = @n.xn.nsg13_lv_nmos[gm]*1e6
let p_gm_us = abs(@n.xp.nsg13_lv_pmos[gm])*1e6
let n_id_ua = abs(i(vsn))*1e6
let p_id_ua = abs(i(vsp))*1e6
echo "n_gm_us = $&n_gm_us"
echo "p_gm_us = $&p_gm_us"
echo "n_id_ua = $&n_id_ua"
echo "p_id_ua = $&p_id_ua"
* densities at 1 kHz and 1 MHz: points 40 and 100 of 20 a decade from 10 Hz
noise v(dn) vgn dec 20 10 1e7
setplot previous
let n_f1k_hz = frequency[40]
let n_vn1k_nv = inoise_spectrum[40]*1e9
let n_vn1m_nv = inoise_spectrum[100]*1e9
echo "n_f1k_hz = $&n_f1k_hz"
echo "n_vn1k_nv = $&n_vn1k_nv"
echo "n_vn1m_nv = $&n_vn1m_nv"
noise v(dp) vgp dec 20 10 1e7
setplot previous
let p_vn1k_nv = inoise_spectrum[40]*1e9
let p_vn1m_nv = inoise_spectrum[100]*1e9
echo "p_vn1k_nv = $&p_vn1k_nv"
echo "p_vn1m_nv = $&p_vn1m_nv"
.endc
.end
