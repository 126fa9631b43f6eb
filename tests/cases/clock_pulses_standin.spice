* Behavioural stand-in for readout_blocks in bench clock_pulses
* (benches/clock_pulses.sp), for tests/test_clock_pulses_bench.py, in place
* of readout's netlist and readout_blocks: phase 1 at a frequency set by the
* trim pins, and the four chopper drives from it, with a burst of extra
* pulses where a phase rises, so that the test knows every drive's rises a
* period. The tests change the .param lines.

* phase 1 at cp_f4 kHz at code 4, cp_step more a code up; 0 stops it
.param cp_f4 = 92
.param cp_step = 0.05
.param cp_run = 1
* extra pulses at each rise of phase 1 (cp_burst1) and of phase 2
* (cp_burst2), within the first cp_win of a period after the phase rises;
* cp_every2 = 1 gives phase 2's burst in every second period only
.param cp_burst1 = 0
.param cp_burst2 = 0
.param cp_win = 0.1
.param cp_every2 = 0
* each phase's gap, a fraction of the period
.param cp_gap = 0.01

* the sizing's code for each res and cap corner, as readout's netlist
* carries them, each code its own so that a wrong pick shows
.csparam osc_code_bcs_bcs = 1
.csparam osc_code_bcs_wcs = 3
.csparam osc_code_typ_typ = 4
.csparam osc_code_wcs_bcs = 5
.csparam osc_code_wcs_wcs = 6
.csparam chop_vcm_v = 0.4

.subckt readout_blocks VDDA VDDD VSS INP INN OUTP OUTN HOLD TRIM0 TRIM1 TRIM2 TRIMEN CLKOUT
Bcode code VSS V = (V(TRIM0,VSS) > V(VDDD,VSS)/2) + 2*(V(TRIM1,VSS) > V(VDDD,VSS)/2) + 4*(V(TRIM2,VSS) > V(VDDD,VSS)/2)
Bf fmhz VSS V = {cp_run}*(V(VDDD,VSS) > 0.6)*1e-3*{cp_f4}*(1 + {cp_step}*(V(code) - 4))
* the phase in cycles: 1 mA per MHz into 1 nF rises 1 V a cycle
Bph VSS phase I = 1e-3*V(fmhz)
Cph phase VSS 1n
Rph phase VSS 1e15
Bfr fr VSS V = V(phase) - floor(V(phase))
BPH1 PH1 VSS V = V(VDDD,VSS)*0.5*(1 + tanh(200*cos(6.283185307179586*V(phase))))
* each phase is on for half a period less its gaps; a burst of pulses
* fills the first cp_win of it (u1, u2: the cycles since the phase began)
Bon1 on1 VSS V = (V(fr) > 0.75 + {cp_gap})*(V(fr) < 1) + (V(fr) < 0.25 - {cp_gap})
Bon2 on2 VSS V = (V(fr) > 0.25 + {cp_gap})*(V(fr) < 0.75 - {cp_gap})
Bu1 u1 VSS V = V(fr) - 0.75 - {cp_gap} + (V(fr) < 0.5)
Bu2 u2 VSS V = V(fr) - 0.25 - {cp_gap}
Bk2 k2 VSS V = 1 - {cp_every2}*(floor(V(phase)) - 2*floor(V(phase)/2))
Bx1 x1 VSS V = (V(u1) < {cp_win})*(sin(6.283185307179586*{cp_burst1}*V(u1)/{cp_win}) < 0)
Bx2 x2 VSS V = V(k2)*(V(u2) < {cp_win})*(sin(6.283185307179586*{cp_burst2}*V(u2)/{cp_win}) < 0)
BP1 P1 VSS V = V(VDDD,VSS)*V(on1)*(1 - V(x1))
BP2 P2 VSS V = V(VDDD,VSS)*V(on2)*(1 - V(x2))
BP1B P1B VSS V = V(VDDD,VSS) - V(P1,VSS)
BP2B P2B VSS V = V(VDDD,VSS) - V(P2,VSS)
Rin INP INN 1meg
Rclk CLKOUT VSS 1meg
.ends readout_blocks
