* clock_standin: a behavioural stand-in for readout, written for
* tests/test_clock_bench.py (not a design). Phase 1 and CLKOUT run at
* f = 1 / (2 (k R(code) (1 + tc (T - 27)) + t_d)), R(code) from the trim
* table below, T the simulated temperature; so the test knows the code the
* search must choose and the frequency at any temperature. The test edits the
* .param lines for its variants. The four chopper drives P1, P1B, P2 and P2B
* follow the phase with gaps set here, so that the test knows the clock
* bench's non-overlap figures too (see the drives below).
.param sa_k = 50e-9
.param sa_td = 0.8e-6
.param sa_tc = -2.3e-3
* sa_run = 0: a dead clock; sa_clk = 0: CLKOUT stuck low whatever TRIMEN is
.param sa_run = 1
.param sa_clk = 1
* the npn probe nodes at full supply: A (Q1's VCE), GP and E2 (Q2's VCE = GP - E2),
* EN1 (the start-up sense QS's VCE)
.param sa_a = 0.6
.param sa_gp = 1.0
.param sa_e2 = 0.1
.param sa_en1 = 0.02
* rail excursions of the stacks' middle nets and the long inverters' outputs
.param sa_stack_lo = 0
.param sa_stack_hi = 0
.param sa_e_lo = 0
* the chopper drives: the gap from phase 1 off to phase 2 on (sa_gap12) and
* back (sa_gap21), each between the two NMOS drives' 10 % points; every edge
* a linear ramp over sa_ramp (0 to VDDD), so that its 10 % point lies 50 ns
* into it and the bench's 50 ns steps interpolate it exactly; each PMOS drive
* the complement of its NMOS drive, late by sa_lag1b or sa_lag2b. A gap
* below a tenth of sa_ramp would cut its rise short: keep gaps of 50 ns or more
.param sa_gap12 = 80e-9
.param sa_gap21 = 110e-9
.param sa_ramp = 500e-9
.param sa_lag1b = 0
.param sa_lag2b = 0
.param sa_seg0 = 138
.param sa_seg1 = 128
.param sa_seg2 = 115
.param sa_seg3 = 105
.param sa_seg4 = 88
.param sa_seg5 = 78
.param sa_seg6 = 65
.param sa_seg7 = 55
.csparam osc_seg_c0 = {sa_seg0}
.csparam osc_seg_c1 = {sa_seg1}
.csparam osc_seg_c2 = {sa_seg2}
.csparam osc_seg_c3 = {sa_seg3}
.csparam osc_seg_c4 = {sa_seg4}
.csparam osc_seg_c5 = {sa_seg5}
.csparam osc_seg_c6 = {sa_seg6}
.csparam osc_seg_c7 = {sa_seg7}
.csparam osc_search_a = 2
.csparam osc_search_b = 5
.csparam osc_f_aim_khz = 94.1
.csparam bias_qs_n = 1
.csparam chop_vcm_v = 0.4

.subckt readout VDDA VDDD VSS INP INN OUTP OUTN HOLD TRIM0 TRIM1 TRIM2 TRIMEN CLKOUT
* the code from the trim pins, each against half the supply
Bcode code VSS V = (V(TRIM0,VSS) > V(VDDD,VSS)/2) + 2*(V(TRIM1,VSS) > V(VDDD,VSS)/2) + 4*(V(TRIM2,VSS) > V(VDDD,VSS)/2)
Bseg seg VSS V = V(code) < 0.5 ? {sa_seg0} : V(code) < 1.5 ? {sa_seg1} : V(code) < 2.5 ? {sa_seg2} : V(code) < 3.5 ? {sa_seg3} : V(code) < 4.5 ? {sa_seg4} : V(code) < 5.5 ? {sa_seg5} : V(code) < 6.5 ? {sa_seg6} : {sa_seg7}
* frequency in MHz, running once the supply is past half
Bf fmhz VSS V = {sa_run} * (V(VDDD,VSS) > 0.6) * 0.5e-6/({sa_k}*V(seg)*(1 + {sa_tc}*(temper - 27)) + {sa_td})
* the phase in cycles: 1 mA per MHz into 1 nF rises 1 V a cycle
Bph VSS phase I = 1e-3*V(fmhz)
Cph phase VSS 1n
Rph phase VSS 1e15
* phase 1 high over the first half of each cycle, rising at phase 0.75 + n
BPH1 PH1 VSS V = V(VDDD,VSS)*0.5*(1 + tanh(200*cos(6.283185307179586*V(phase))))
BCLK CLKOUT VSS V = {sa_clk} * V(PH1,VSS) * (V(TRIMEN,VSS) > V(VDDD,VSS)/2)
* Drive n (1 or 2) is high while its phase's position in the cycle X (0 to 1,
* 0 at phase 1's rise for drive 1, half a cycle on for drive 2) is between
* its gap G and 0.5: a trapezoid min(1, max(0, min((X - G)/R, (0.5 - X)/R)
* + 0.1)), R the ramp, G and R in cycles (time times the frequency); its
* 10 % points fall at X = G and X = 0.5. Phase 1 then turns off at 0.5 and
* phase 2 on at 0.5 + sa_gap12 f, phase 2 off at 1 and phase 1 on at 1 +
* sa_gap21 f. A lag moves a PMOS drive's X back by lag times f. A dead clock
* (f = 0) holds phase 1 on and phase 2 off; R is kept above 0 there.
Bfhz fhz VSS V = 1e6*V(fmhz)
Bramp ramp VSS V = max({sa_ramp}*V(fhz), 1e-6)
Bx1 x1 VSS V = V(phase) + 0.25 - floor(V(phase) + 0.25)
Bx2 x2 VSS V = V(phase) + 0.75 - floor(V(phase) + 0.75)
Bx1b x1b VSS V = V(phase) + 0.25 - {sa_lag1b}*V(fhz) - floor(V(phase) + 0.25 - {sa_lag1b}*V(fhz))
Bx2b x2b VSS V = V(phase) + 0.75 - {sa_lag2b}*V(fhz) - floor(V(phase) + 0.75 - {sa_lag2b}*V(fhz))
BP1 P1 VSS V = V(VDDD,VSS)*min(1, max(0, min((V(x1) - {sa_gap21}*V(fhz))/V(ramp), (0.5 - V(x1))/V(ramp)) + 0.1))
BP2 P2 VSS V = V(VDDD,VSS)*min(1, max(0, min((V(x2) - {sa_gap12}*V(fhz))/V(ramp), (0.5 - V(x2))/V(ramp)) + 0.1))
BP1B P1B VSS V = V(VDDD,VSS)*(1 - min(1, max(0, min((V(x1b) - {sa_gap21}*V(fhz))/V(ramp), (0.5 - V(x1b))/V(ramp)) + 0.1)))
BP2B P2B VSS V = V(VDDD,VSS)*(1 - min(1, max(0, min((V(x2b) - {sa_gap12}*V(fhz))/V(ramp), (0.5 - V(x2b))/V(ramp)) + 0.1)))
X1 VDDD VSS GP standin_bias
X2 VDDD VSS standin_osc
X3 VDDD VSS standin_clk
.ends readout

* the middle nets of the logic's series stacks (oscillator X2, clock
* generator X3) and the long inverters' outputs E1 E2: at the supply, but
* for sa_stack_lo on MB2, sa_stack_hi over the supply on NM2 and sa_e_lo on E2
.subckt standin_osc VDDD VSS
BMQ MQ VSS V = V(VDDD,VSS)
BMB1 MB1 VSS V = V(VDDD,VSS)
BMB2 MB2 VSS V = V(VDDD,VSS) > 1.1 ? {sa_stack_lo} : V(VDDD,VSS)
BMH MH VSS V = V(VDDD,VSS)
BMC MC VSS V = 0
.ends standin_osc

.subckt standin_clk VDDD VSS
BNM1 NM1 VSS V = 0
BNM2 NM2 VSS V = V(VDDD,VSS) + {sa_stack_hi}
BE1 E1 VSS V = V(VDDD,VSS)
BE2 E2 VSS V = V(VDDD,VSS) > 1.1 ? {sa_e_lo} : 0
.ends standin_clk

.subckt standin_bias VDDD VSS GP
BA A VSS V = {sa_a}*V(VDDD,VSS)/1.2
BGP GP VSS V = {sa_gp}*V(VDDD,VSS)/1.2
BE2 E2 VSS V = {sa_e2}*V(VDDD,VSS)/1.2
BEN1 EN1 VSS V = {sa_en1}*V(VDDD,VSS)/1.2
.ends standin_bias
