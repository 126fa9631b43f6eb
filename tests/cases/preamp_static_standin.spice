* Stand-in for the bias cell, the input chopper and the preamplifier of
* bench preamp_static (benches/preamp_static.sp), for
* tests/test_preamp_static_bench.py. The bias cell drives a set current
* into IB; the chopper is readout's four switches; the preamplifier is a
* noiseless transconductance into noiseless output resistors, whose input
* carries a white source (a resistor in series with G1) and a 1/f source
* (a resistor with the kit's-style flicker model carrying a set current),
* so that its input-referred noise is known by hand. Kit devices MR, M1,
* MT, MB1, MCT1 and MCT2 draw VDDA's current. The tests change the .param
* lines.

* the bias cell's output current (A) and its npn nodes at a 1.2 V supply
.param ss_ib = 104e-9
.param ss_a = 0.6
.param ss_gp = 0.9
.param ss_e2 = 0.05
.param ss_en1 = 0.01
* the amplifier: transconductance (S), each output's resistance (ohm),
* the outputs' common mode (V)
.param ss_gm = 16e-6
.param ss_rse = 30e6
.param ss_pocm = 0.65
* input noise: white from ss_rn (ohm) in series with G1; 1/f from ss_rfl
* (ohm, flicker coefficient ss_kf, exponent 2) carrying ss_vfl over
* ss_rfl + ss_rfl2 (ss_rfl2 noiseless), tapped between the two
.param ss_rn = 100e3
.param ss_rfl = 1e3
.param ss_rfl2 = 1e3
.param ss_vfl = 0.2
.param ss_kf = 2e-9
* 1 makes the operating point impossible
.param ss_fail = 0

.csparam chop_vcm_v = 0.4
.csparam bias_qs_n = 1

.subckt bias IOUT VDDD VSS GP
Bi VDDD IOUT I = {ss_ib}*min(max(V(VDDD,VSS)/1.2, 0), 1)
BGP GP VSS V = {ss_gp}*V(VDDD,VSS)/1.2
BA A VSS V = {ss_a}*V(VDDD,VSS)/1.2
BE2 E2 VSS V = {ss_e2}*V(VDDD,VSS)/1.2
BEN1 EN1 VSS V = {ss_en1}*V(VDDD,VSS)/1.2
BF NF VSS V = {ss_fail}*V(NF,VSS) + 1
RF NF VSS 1k
.ends bias

.subckt chopper VSS INP INN G1 G2 P1 P2
XS1 G1 P1 INP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XS3 G2 P2 INP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XS4 G1 P2 INN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XS2 G2 P1 INN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
.ends chopper

* the probed devices: MR takes the bias current; MT mirrors it through M1,
* whose gate sits at 0.6 V; MB1, MCT1 and MCT2 take the rest of VDDA's
.subckt pre_n1 VSS VDDA IB
XMR IB IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=2
XMT TAIL IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=20
XM1 VDDA G TAIL VSS sg13_lv_nmos w=2u l=2u ng=1 m=8
XMB1 VDDA IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
BG G VSS V = 0.5*V(VDDA,VSS)
.ends pre_n1
.subckt pre_n2 VSS VDDA IB
XMCT1 VDDA IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XMCT2 VDDA IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends pre_n2

.model rflk r (kf={ss_kf} af=2)
.subckt preamp VDDA VSS IB G1 G2 PO1 PO2
X1 VSS VDDA IB pre_n1
X2 VSS VDDA IB pre_n2
* input noise
RN G1 G1N {ss_rn}
VFL FT VSS dc {ss_vfl}
RFL FT FN rflk {ss_rfl}
RFL2 FN VSS {ss_rfl2} noisy=0
* the outputs: PO1 falls as G1 rises
VCM CMR VSS dc {ss_pocm}
BO1 PO1 CMR I = {ss_gm}/2*(V(G1N,G2) + V(FN,VSS) - {ss_vfl*ss_rfl2/(ss_rfl + ss_rfl2)})
BO2 CMR PO2 I = {ss_gm}/2*(V(G1N,G2) + V(FN,VSS) - {ss_vfl*ss_rfl2/(ss_rfl + ss_rfl2)})
RO1 PO1 CMR {ss_rse} noisy=0
RO2 PO2 CMR {ss_rse} noisy=0
CO1 PO1 CMR 1p
CO2 PO2 CMR 1p
.ends preamp
