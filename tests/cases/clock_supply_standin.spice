* Behavioural stand-in for the three blocks of bench clock_supply
* (benches/clock_supply.sp), for tests/test_clock_supply_bench.py, in place
* of readout's netlist: each block draws a set current from its own supply
* pin once that supply passes half, the oscillator runs phase 1 at a
* frequency set by its trim pins, and the bias cell holds the npns' nodes.
* The tests change the .param lines.

* currents drawn from each supply (A); the clock generator draws
* ss_ic_hi more while phase 1 is high
.param ss_ib = 0.21e-6
.param ss_io = 0.83e-6
.param ss_ic = 0.37e-6
.param ss_ic_hi = 0
* phase 1 at ss_f4 kHz at code 4, ss_step more a code up; 0 stops it
.param ss_f4 = 92
.param ss_step = 0.05
.param ss_run = 1
* the bias cell's nodes at a 1.2 V supply: A (Q1's VCE), GP and E2 (Q2's
* VCE is GP - E2) and EN1 (the sense npn's VCE)
.param ss_a = 0.6
.param ss_gp = 0.9
.param ss_e2 = 0.05
.param ss_en1 = 0.01

* the sizing's code for each res and cap corner, as readout's netlist
* carries them, each code its own so that a wrong pick shows
.csparam osc_code_bcs_bcs = 1
.csparam osc_code_bcs_wcs = 3
.csparam osc_code_typ_typ = 4
.csparam osc_code_wcs_bcs = 5
.csparam osc_code_wcs_wcs = 6
.csparam bias_qs_n = 1
.param clk_load_m = 7

.subckt bias IOUT VDDD VSS GP
Bi VDDD VSS I = {ss_ib}*(V(VDDD,VSS) > 0.6)
BA A VSS V = {ss_a}*V(VDDD,VSS)/1.2
BGP GP VSS V = {ss_gp}*V(VDDD,VSS)/1.2
BE2 E2 VSS V = {ss_e2}*V(VDDD,VSS)/1.2
BEN1 EN1 VSS V = {ss_en1}*V(VDDD,VSS)/1.2
.ends bias

.subckt oscillator VDDD VSS GP HOLD TRIM0 TRIM1 TRIM2 TRIMEN CLKOUT PH1
Bi VDDD VSS I = {ss_io}*(V(VDDD,VSS) > 0.6)
* the code from the trim pins, each against half the supply
Bcode code VSS V = (V(TRIM0,VSS) > V(VDDD,VSS)/2) + 2*(V(TRIM1,VSS) > V(VDDD,VSS)/2) + 4*(V(TRIM2,VSS) > V(VDDD,VSS)/2)
Bf fmhz VSS V = {ss_run}*(V(VDDD,VSS) > 0.6)*1e-3*{ss_f4}*(1 + {ss_step}*(V(code) - 4))
* the phase in cycles: 1 mA per MHz into 1 nF rises 1 V a cycle
Bph VSS phase I = 1e-3*V(fmhz)
Cph phase VSS 1n
Rph phase VSS 1e15
BPH1 PH1 VSS V = V(VDDD,VSS)*0.5*(1 + tanh(200*cos(6.283185307179586*V(phase))))
BCLK CLKOUT VSS V = 0
.ends oscillator

.subckt clkgen VDDD VSS GP PH1 P1 P1B P2 P2B
Bi VDDD VSS I = ({ss_ic} + {ss_ic_hi}*(V(PH1,VSS) > V(VDDD,VSS)/2))*(V(VDDD,VSS) > 0.6)
BP1 P1 VSS V = V(PH1,VSS)
BP2 P2 VSS V = V(VDDD,VSS) - V(PH1,VSS)
BP1B P1B VSS V = V(VDDD,VSS) - V(PH1,VSS)
BP2B P2B VSS V = V(PH1,VSS)
.ends clkgen
