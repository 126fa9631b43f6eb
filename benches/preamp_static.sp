preamp_static: the static preamplifier with phase 1 held (the input chopper straight): supply, gm, output resistance, gain and input-referred noise with the detector's 100 kohm
* signoff supplies models, .temp, params and cells; the readout netlist is
* included for its .csparam lines (V_CM, the bias cell's sense npns). The
* post script benches/preamp_static_post.py fits the noise and sets the
* figures beside the sizing's.
*
* The bias cell, the input chopper and the preamplifier are wired as in
* readout, with readout's instance names, and the chopper's NMOS drives sit
* where readout's HOLD = 1 leaves them (P1 at VDDD, P2 at VSS). readout
* whole is not used: with its oscillator and clock generator the operating
* point at full supply, the clock's nets started from HOLD's state, failed
* at ss_cold, -20 C, and sf_hot, 27 C (gmin and source stepping end on NaN
* in the kit's PSP103, which has no $limit), and ngspice's transient op
* from a supply ramp failed at sf_hot, 85 C.
.param vdd = 1.2
.csparam vdd_v = {vdd}

* SUPPLIES AND PINS
Vdda vdda 0 dc {vdd}
Vddd vddd 0 dc {vdd}
Vp1 p1 0 dc {vdd}
Vp2 p2 0 dc 0
* detector: its source S through 100 kohm to INP, INN on its DC reference,
* both at V_CM (set in .control); Vdet is the noise input
Vdet det 0 dc 0 ac 1
Rdet det inp 100k
Vref inn 0 dc 0
* AC test current into PO1 and out of PO2, in quadrature with Vdet
Itest po2 po1 dc 0 ac 1n 90
* temperature probe: T = 27 + (1 mA / I - 1) / 1e-3; a voltage source,
* since ngspice's transient op left a DC current source at 0
Vtp tp 0 dc 1
Rtp tp 0 1k tprobe
.model tprobe r (tc1=1e-3 tnom=27)

X1 ibb vddd 0 gp bias
Vib ibb ib dc 0
X4 0 inp inn g1 g2 p1 p2 chopper
X5 vdda 0 ib g1 g2 po1 po2 preamp
.include $ROOT/build/spice/readout.spice
* Every analysis solves its own operating point: Newton, then gmin and
* source stepping, then ngspice's transient op (60 us at 50 ns steps, gear,
* the sources at full value from t = 0). On the schematics Newton alone
* failed at ff_hot, 27 C. On the extracted cells the transient op with its
* supply ramp failed at 12 of the 15 points (the kit's r3_cmc and VBIC
* given NaN), and after a ramped transient op the next analyses of a run
* found every node at 0 V, so no ramp. op_ok below catches an operating
* point with the bias cell dead.
.options method=gear

.control
optran 1 1 1 50n 60u 0
alter vdet dc = $&chop_vcm_v
alter vref dc = $&chop_vcm_v

* OPERATING POINT
op
let t_run = 27 + (1e-3/(-i(vtp)) - 1)/1e-3
let idda = -i(vdda)*1e6
let iddd = -i(vddd)*1e6
let ibias = i(vib)*1e9
let po_cm = (v(po1) + v(po2))/2
* greatest npn13G2 VCE: Q1's A, Q2's GP - E2, the sense QS's EN1
let vq1 = v(x1.a)
let vq2 = v(gp) - v(x1.e2)
let vq3 = 0
if bias_qs_n gt 0
  let vq3 = v(x1.en1)
end
let vq = (vq1 + vq2 + abs(vq1 - vq2))/2
let vq = (vq + vq3 + abs(vq - vq3))/2
* The bias cell has a dead state with no current, where a live cell gives
* the preamplifier's reference 78 to 140 nA over the corners. op_ok is 0,
* and every figure fails, when that current is under 20 nA or a supply
* takes current in. Only nets and the deck's own elements are read, so the
* deck runs on the extracted cells too, whose devices signoff renumbers.
let op_ok = (ibias gt 20)*(idda gt 0)*(iddd gt 0)
set ok_s = "$&op_ok"
set idda_s = "$&idda"
echo "temp_c = $&t_run"
echo "ibias_na = $&ibias"
echo "iddd_ua = $&iddd"
echo "po_cm_v = $&po_cm"
echo "vce_max_v = $&vq"
echo "op_ok = $ok_s"

* SMALL SIGNAL
* One AC point at 10 uHz, far below the outputs' pole, where the gain and
* the output resistance are real: the real part of v(PO1,PO2) is the gain
* from the detector's 1 V, the imaginary part 1 nA times the differential
* output resistance. The gain is signed so that it is positive: G1 drives
* PO1 through M1's drain, so the stage inverts.
ac lin 1 10u 10u
let a0_ac = -real(v(po1, po2)/v(inp, inn))
let rout = imag(v(po1, po2))/1e-9*1e-6
set a0_ac_s = "$&a0_ac"
set rout_s = "$&rout"
* the pair's gm from the same point, A0 = gm R_out / 2: one analysis,
* since every analysis solves its own operating point
let gm = 2*a0_ac/rout
set gm_s = "$&gm"

* NOISE
* The amplifier alone is the total less the detector's resistor's own
* contribution, which the post script reads from ngspice's per-device
* output and sets beside 4kTR.
set wr_singlescale
set wr_vecnames
noise v(po1, po2) vdet dec 50 10 1meg 1
setplot previous
wrdata noise.txt inoise_spectrum onoise_spectrum onoise_rdet

let idda = $idda_s
let gm = $gm_s
let rout = $rout_s
let a0_ac = $a0_ac_s
if $ok_s eq 0
  let idda = 0
  let gm = 0
  let rout = 0
  let a0_ac = 0
end
echo "idda_ua = $&idda"
echo "gm_us = $&gm"
echo "rout_mohm = $&rout"
echo "a0_ac = $&a0_ac"
rusage time totiter
.endc
.end
