# Clock generator: two non-overlapping phases

The plan (architecture), section 1 item 4 (clock generator), section 2
(nonoverlap), section 3 F2; the design review, R6; the second review of
the plan, case 3.

## Circuit

The oscillator's phase 1, PH1 (50 %, doc/oscillator.md), enters two NOR
gates cross-coupled through a delay stage each:

    A1 = NOR(not PH1, D2)        A2 = NOR(PH1, D1)

Each phase's drives follow its NOR through unit inverters: Pk (the NMOS
gate drive, from Bk = not Ak) and PkB (the PMOS gate drive, from Ck = Ak),
each through a driver of 2 PMOS and 1 NMOS unit fingers. Each delay stage
is current-starved: when Pk falls, the unit PMOS PSk connects the mirror
leg SLk (clk_starve_m fingers of L 2 um PMOS on the bias cell's gate GP) to
the node Mk, which charges the gates of a long, weak inverter (the
oscillator's W 0.5 L 10 um pair, cells osc_pl and osc_nl); Dk falls, through
two unit inverters Fk and Dk, when Mk passes that inverter's threshold, and
only then may the other phase's NOR rise. When Pk rises, the unit NMOS NSk
clears Mk at once, so Dk rises within a few gate delays and holds the other
phase off. So each gap, on both edges, is one starved stage's delay, and
both gaps come from identical stages whose legs interleave A B B A in one
row (clk_p2).

HOLD = 1 holds the oscillator's phase 1 at 1 (doc/oscillator.md), so phase 1
stays on and phase 2 off.

| part | devices | cell |
|---|---|---|
| starving legs SL1 SL2 (mirrors of GP, 8 fingers each, A B B A) | sg13_lv_pmos W 2 L 2 um | clk_p2 |
| input inverter, NOR pull-up stacks, phase inverters B C, drivers, the starved inverters' switches PS1 PS2, buffers F G | sg13_lv_pmos W 2 L 0.5 um | clk_pu |
| the same pull-downs, and the clearing switches NS1 NS2 | sg13_lv_nmos W 2 L 0.5 um | clk_nu |
| long inverters M1 to E1, M2 to E2 | W 0.5 L 10 um, PMOS and NMOS | osc_pl, osc_nl (the oscillator's cells) |

The rows' devices are written once, in schematic/clock_devices.tcl, which
the netlister (schematic/clock.tcl) and the layout cells
(layout/cells/clk_*.tcl) both read.

Why a long inverter after the starved node: Mk ramps at I_s / C_M, about
6 V/us, and a unit inverter on it drew its crowbar current for some 60 ns on
each edge (0.9 uA more supply at tt in a prototype deck run by hand, not
kept, against 0.5 uA with the long inverter); the long inverter's gates are
also most of C_M, so no capacitor is drawn for the delay.

## Sizing

sizing/clock.tcl (its figures below are build/sizing.txt and
build/params.tcl of `make` at 2146f57, the same since 788f2d5): the gap is
t_d = C_M (VDD / 2) / I_s, with C_M = 0.4 Cox W L
of the long inverter's two gates (the oscillator's hand constant for gates
below threshold) plus 4 fF of drains, 65.6 fF, and I_s = I m / 2 for m
fingers of the starving leg (two fingers carry the bias current I). The
fastest corner has the most current: of every corner's res corner and
temperature, the highest predicted bias current (UT ln 8 / R_P, the bias
sizing's). m is the largest even count that still leaves 65 ns (50 ns and
the plan's 30 % margin) there: m = 8.

The drivers are sized for the gate load that the sizing states for each
drive, clk_load_ff = 100 fF (four switch gates of about 25 fF each, until
the input chopper and the demodulator are sized). The readout schematic
stands it in with 7 unit fingers' gates on each drive (NMOS on P1 and P2,
PMOS on P1B and P2B, sources and drains on the rail), since a bench cannot
reach an inner net to load it; they go when the choppers join.

The supply the block adds, C V f of its two starved nodes and four loaded
drives at 94.1 kHz, is 0.06 uA, inside the 0.1 uA the plan keeps for the
clock and switch drivers (sizing/clock.tcl, clk_cv_max_ua).

## Layout

clkgen is one column of rows (osc_pl, clk_pu, clk_nu, osc_nl), each net a
straight Metal3 vertical through its rows' Metal2 buses, with the starving
legs clk_p2 upright beside it (layout/cells/clkgen.tcl). A bus of clk_pu or
clk_nu runs the whole row beside its two neighbours, about 10 fF to each,
so the order of the buses is set by hand in schematic/clock_devices.tcl
(clkdev::gate_buses, clkdev::sd_buses) and not by the device table. Each
phase's delay nodes Sk, Mk and Ek lie only beside the supply, PH1, INB,
their own phase's nets and Dk. The other phase's nets switch while Ek
crosses the threshold of its buffer Fk. Beside Ek or Mk, such an edge
throws Ek back over that threshold, and the other phase then rises as a
burst of pulses, each of which switches the input chopper. Fk, which moves
against Ek, is kept away from Ek too. tests/test_clock_buses.py holds the
rule.

The device table's own order would put P2 beside E1 (11.0 fF in the
extracted clkgen). The delay nodes' couplings, from `signoff extract
signoff/readout.toml clkgen` at 695ddaf:

| nets | fF |
|---|---|
| P2 to E1, P2B to M1, P2B to S1, E2 to F1 | 0.28, 0.16, 0.29, 0.24 |
| E1 to F1, E2 to F2 | 0.99, 1.86 |
| B2 to M1 | 1.56 |
| M1 to M2 | 7.27 |
| E1 to E2 | 12.02 |
| S1 to S2 | 7.96 |

The last three lie in the long inverters' cells osc_pl and osc_nl, which
the oscillator shares, and in the interleaved legs; they are not ordered
by this rule (tests/misses.md).

Bench clock_pulses (benches/clock_pulses.sp) counts each drive's rises
through VDD / 2 over up to 5 whole periods of PH1 after 20 us. It runs the
bias cell, the oscillator, the clock generator, the input chopper and the
preamplifier on their extracted netlists, wired as readout (the subcircuit
readout_blocks, which schematic/readout.tcl writes from readout's own
netlister), with the drives' gate-load stand-ins, at the sizing's trim
code and with the clock benches' options. The rows phase_pulses_p1,
phase_pulses_p1b, phase_pulses_p2 and phase_pulses_p2b hold every drive to
exactly one rise a period at every corner at -20, 27 and 85 C.

`signoff sim -j 5 --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --at
temp=-20,27,85 signoff/readout.toml clock_pulses` at 6cb04af (the analysis
time is elapsed time, with other runs beside it on the machine's 8 cores):

| corner | T, C | code | fchop, kHz | rises of P1 / P1B / P2 / P2B | analysis time, s |
|---|---|---|---|---|---|
| tt | -20 | 4 | 61.6 | 1 / 1 / 1 / 1 | 199 |
| tt | 27 | 4 | 68.9 | 1 / 1 / 1 / 1 | 185 |
| tt | 85 | 4 | 77.7 | 1 / 1 / 1 / 1 | 196 |
| ss_cold | -20 | 6 | 59.6 | 1 / 1 / 1 / 1 | 213 |
| ss_cold | 27 | 6 | 66.7 | 1 / 1 / 1 / 1 | 200 |
| ss_cold | 85 | 6 | 75.9 | 1 / 1 / 1 / 1 | 144 |
| ff_hot | -20 | 1 | 63.8 | 1 / 1 / 1 / 1 | 164 |
| ff_hot | 27 | 1 | 71.1 | 1 / 1 / 1 / 1 | 139 |
| ff_hot | 85 | 1 | 77.0 | 1 / 1 / 1 / 1 | 155 |
| sf_hot | -20 | 5 | 60.2 | 1 / 1 / 1 / 1 | 168 |
| sf_hot | 27 | 5 | 67.5 | 1 / 1 / 1 / 1 | 148 |
| sf_hot | 85 | 5 | 76.8 | 1 / 1 / 1 / 1 | 150 |
| fs_cold | -20 | 3 | 64.7 | 1 / 1 / 1 / 1 | 160 |
| fs_cold | 27 | 3 | 72.1 | 1 / 1 / 1 / 1 | 141 |
| fs_cold | 85 | 3 | 80.3 | 1 / 1 / 1 / 1 | 138 |

The frequency is under 70 kHz at several points because the sizing's code
was chosen for the schematic (the section on the clock path's supply); the
rows read the rises alone, and the clock bench holds the frequency. With a
5 ns largest step in place of the deck's 50 ns, sf_hot, -20 C reads one
rise a period on every drive too (signoff sim of the deck of 6cb04af
with `tran 50n 200u 0 5n`).

## Middle nets of the series stacks

A series stack's middle net floats while the stack's end device is off. In
ngspice, at its default tolerances, such nets came out at -1.7 to -1.8 V
(clk_pu's NOR pull-ups, osc_pu's HOLD gating) after the logic's edges, in a
probe of the readout schematic at ss_cold, 27 C with every node saved. Each such net now has a keeper in the other row, gated
as the stack's end device, which holds it where the stack's other device
would take it, so it never floats and no keeper fights the gate:

| net | stack | keeper |
|---|---|---|
| NM1, NM2 | the NORs' pull-ups, INB (or PH1) above D2 (or D1) | NMOS to VSS, gate INB (or PH1), in clk_nu |
| MQ | Q's pull-up, R above QB | NMOS to VSS, gate R |
| MB1, MB2 | QB's pull-up, S above HOLD above Q | NMOS to VSS, gates S and HOLD |
| MH | RST1B's pull-up, PH1B above HOLD | NMOS to VSS, gate PH1B |
| MC | CLKB's pull-down, PH1 above TRIMEN | PMOS to VDDD, gate TRIMEN, in osc_pu |

The clock bench prints the worst excursion of these nets beyond the rails
after the supply ramp (stretch rows clock_stack_below_vss and
clock_stack_above_vdd), and of the long inverters' outputs E1 and E2
(clock_e_below_vss), which still dip below VSS when NS1 or NS2 clears M1
or M2 (tests/misses.md).

## Supply of the clock path

Bench clock_supply (benches/clock_supply.sp) instantiates the bias cell,
the oscillator and the clock generator as readout wires them, with the
drives' gate-load stand-ins, each block on its own VDDD source, and applies
the sizing's trim code for the corner: the readout netlist carries the
sizing's code for each res and cap corner (.csparam osc_code_RES_CAP), and
the deck reads the corner from the kit's own parameters (rsh_rhigh,
cap_cpara). It prints each block's mean current over 10 whole periods
from the first rising edge of phase 1 after 3 us, and their sum; like
every bench that runs the clock, it prints 1000 uA a block when the
frequency it sees lies outside 70 to 130 kHz.

The blocks have layouts, so signoff runs the bench on their extracted
netlists. The table is printed by `python3 study/supply_table.py
build/signoff/readout/spec/clock_supply` from the same `make signoff` as
the clock figures below (a 25 ns step and rshunt in place of the earlier
option set); it gives the measured currents even where the bench printed
1000 uA:

| corner | T, C | code | fchop, kHz | bias, uA | oscillator, uA | clock generator, uA | sum, uA |
|---|---|---|---|---|---|---|---|
| tt | -20 | 4 | fewer than 10 periods ||||
| tt | 27 | 4 | 68.9 (off) | 0.208 | 1.016 | 0.397 | 1.621 |
| tt | 85 | 4 | 77.7 | 0.278 | 1.322 | 0.545 | 2.145 |
| ss_cold | -20 | 6 | fewer than 10 periods ||||
| ss_cold | 27 | 6 | 66.7 (off) | 0.185 | 0.850 | 0.299 | 1.334 |
| ss_cold | 85 | 6 | 75.9 | 0.231 | 1.062 | 0.381 | 1.674 |
| ff_hot | -20 | 1 | 63.8 (off) | 0.193 | 1.041 | 0.518 | 1.752 |
| ff_hot | 27 | 1 | 71.0 | 0.244 | 1.265 | 0.557 | 2.066 |
| ff_hot | 85 | 1 | 77.0 | 0.365 | 1.819 | 0.895 | 3.079 |
| sf_hot | -20 | 5 | fewer than 10 periods ||||
| sf_hot | 27 | 5 | 67.5 (off) | 0.189 | 0.966 | 0.411 | 1.567 |
| sf_hot | 85 | 5 | 76.8 | 0.255 | 1.233 | 0.518 | 2.005 |
| fs_cold | -20 | 3 | 64.7 (off) | 0.190 | 0.910 | 0.353 | 1.454 |
| fs_cold | 27 | 3 | 72.1 | 0.230 | 1.097 | 0.408 | 1.735 |
| fs_cold | 85 | 3 | 80.3 | 0.310 | 1.473 | 0.624 | 2.406 |

Extracted, the oscillator runs 20 to 25 % slower than on the schematic at
the same code (68.9 against 91.6 kHz at tt, 27 C), so at the sizing's code
the frequency falls under 70 kHz at 8 of the 15 points. The trim search,
which readout's clock bench runs, would choose another code, but at
ss_cold, -20 C even the last code leaves the extracted clock under 70 kHz,
so the built parts miss chop_frequency there. The layout's
wiring adds about 1.5 pF to the oscillator (pex) and its parasitic
capacitance is not in the sizing yet (design review R14; readout's rows
still run on its schematic). The path draws 1.62 uA at tt, 27 C, where
the schematic draws 1.25 uA, and 3.08 uA at ff_hot, 85 C.

On the schematic (`signoff sim signoff/readout.toml clock_supply --corner
CORNER --schematic`, the same tree, the committed options) the path draws
1.248 uA at tt, 27 C (bias cell 0.207, oscillator 0.834, clock generator
0.207) and 2.482 uA at ff_hot, 85 C (0.365, 1.486, 0.631), against the 0.7 and 1.2 uA the plan
aims at. Before this change the same blocks drew 1.186 uA at tt, 27 C
(0.207, 0.791, 0.188) and 2.241 uA at ff_hot, 85 C (0.364, 1.341, 0.580),
in a probe deck of our own with one source a row, R_TH and R_P already in
long segments. The keepers' six NMOS fingers, each leaking 26 nA off at
ff, 85 C, are the likely cause of the rise; it was not measured apart. The cut was tried three times and given up (doc/oscillator.md, supply),
so these are the best figures. The bias cell draws its two legs of I and
the start-up's sense current; the oscillator its six legs of I and the
logic's switching and crowbar current, and the leakage of its W 2 L 0.5 um
NMOS at ff, 85 C (26 nA a finger off); the clock generator the starving
legs' charge, its logic and the gate-load stand-ins. The readout's own
I(VDDD), printed by the clock bench over the same whole periods (idd_ua),
agrees with the bench's sum: tests/test_sizing_budget.py holds the two
within 2 % at tt, 27 C on committed fixtures of both runs.

sizing/bias.tcl predicts the path at every corner and temperature as legs
of I plus a charge switched once a period, scaled by the logic's drive (a
unit PMOS's current at mid supply, taken from the kit by
benches/logic_op.sp), with the charge taken from the schematic bench at tt,
27 C; it names the worst point of the whole block (the path, the
preamplifier's budget and the output stage) in build/sizing.txt.
tests/test_sizing_budget.py holds the prediction within 15 % of the
schematic bench at tt, 27 C and ff_hot, 85 C.

## Trim search in one run

The search at 27 C is one transient with TRIMEN = 1: the trim bits hold
code a (osc_search_a) until 60 us and step to code b (osc_search_b) at
61 us, both written into the bits' PWL sources with `alter`. Code a's
frequency at CLKOUT is taken over up to 10 whole periods between 3 and 60
us, code b's from the first rising edge after 61 us to the run's end at
115 us. The fit and the choice of code are as before. The measurement at
the row's temperature follows with the code held, so the start-up is
simulated twice a row in place of four times, and the separate check run
is gone: at tt, 27 C the measurement itself is the check (the own rows
chop_frequency_vs_sizing and chop_frequency_code).

## Figures

From `make signoff` (its `signoff run -j 8 signoff/readout.toml`) on the
working tree of this change, parent commit 0ea223a (logs
build/signoff/readout/spec/clock/CORNER_temp_T/run.log and post.log),
bench clock on readout's schematic: the trim search at CLKOUT at 27 C in
one run, then the measurement run at the row's temperature with TRIMEN = 0,
170 us, each drive loaded by the stand-in gate load. nonoverlap_ns is the
least gap over every gap after 3 us, both edges, at 10 % and 90 % of VDD on
the four drives (benches/clock_gaps.py); gap12 and gap21 the least of each
edge; gapdiff the mean 12 gap less the mean 21 gap; duty the time each NMOS
drive is above VDD / 2. The prediction is sizing/clock.tcl's
(build/sizing.txt). The table is printed by `python3 study/clock_table.py
build/signoff/readout/spec/clock`; its last column is ngspice's analysis
time of the whole run, which this ngspice build measures as elapsed time,
with eight runs at a time and other work on the machine's 8 cores. All 15
runs completed; the codes are the sizing's; every search ran at 27 C and
found its fit.

| corner | T, C | code | fchop, kHz | nonoverlap, ns | predicted, ns | gap12 / gap21, ns | gapdiff, ns | duty 1 / 2, % | vce_max, V | analysis time, s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 4 | 81.81 | 109.4 | 115.2 | 109.4 / 109.4 | -0.06 | 49.09 / 49.11 | 0.990 | 152 |
| tt | 27 | 4 | 91.56 | 100.5 | 97.8 | 100.5 / 100.5 | +0.06 | 49.05 / 49.10 | 0.948 | 148 |
| tt | 85 | 4 | 103.18 | 94.5 | 82.9 | 94.5 / 94.5 | -0.02 | 49.01 / 49.02 | 0.948 | 169 |
| ss_cold | -20 | 6 | 79.70 | 117.5 | 126.6 | 117.5 / 117.5 | -0.01 | 49.80 / 48.34 | 1.000 | 124 |
| ss_cold | 27 | 6 | 89.29 | 107.3 | 107.6 | 107.3 / 107.3 | +0.01 | 49.03 / 49.05 | 0.961 | 142 |
| ss_cold | 85 | 6 | 101.96 | 100.0 | 91.1 | 100.0 / 100.0 | -0.02 | 48.96 / 48.98 | 0.961 | 144 |
| ff_hot | -20 | 1 | 83.76 | 102.1 | 103.7 | 102.1 / 102.1 | -0.05 | 49.13 / 49.15 | 0.980 | 234 |
| ff_hot | 27 | 1 | 93.03 | 94.3 | 88.1 | 94.3 / 94.4 | -0.09 | 49.11 / 49.13 | 0.935 | 203 |
| ff_hot | 85 | 1 | 100.39 | 89.3 | 74.6 | 89.3 / 89.3 | +0.05 | 49.08 / 49.11 | 0.935 | 333 |
| sf_hot | -20 | 5 | 81.40 | 123.6 | 126.6 | 123.6 / 123.6 | +0.49 | 48.97 / 48.99 | 0.997 | 255 |
| sf_hot | 27 | 5 | 91.12 | 113.3 | 107.6 | 113.3 / 113.3 | -0.02 | 48.95 / 48.97 | 0.957 | 263 |
| sf_hot | 85 | 5 | 103.58 | 105.9 | 91.1 | 105.9 / 105.9 | -0.02 | 48.89 / 48.90 | 0.957 | 276 |
| fs_cold | -20 | 3 | 84.56 | 96.9 | 103.7 | 96.9 / 97.0 | -0.06 | 49.17 / 49.18 | 0.984 | 306 |
| fs_cold | 27 | 3 | 94.31 | 89.2 | 88.1 | 89.2 / 89.2 | +0.00 | 49.15 / 49.16 | 0.938 | 318 |
| fs_cold | 85 | 3 | 105.04 | 84.3 | 74.6 | 84.3 / 84.3 | -0.01 | 49.10 / 49.11 | 0.938 | 313 |

- The least non-overlap is 84.3 ns (fs_cold, 85 C), against the
  specification's 50 ns; the most is 123.6 ns (sf_hot, -20 C).
- Against the sizing's prediction the bench reads -7.2 to +19.7 % (the
  stretch row clock_nonoverlap_prediction), +2.8 % at tt, 27 C where the
  own row nonoverlap_vs_sizing holds it within 30 %.
- fchop is 79.7 to 105.0 kHz, inside 70 to 130; the search chose the
  sizing's code at every corner. vce_max is 1.000 V at most.
- The two gaps agree within 0.5 ns at every point, and the duty cycles sit
  at 48.9 to 49.2 %, but at ss_cold, -20 C (49.80 / 48.34 %).
- The clock bench also prints readout's own I(VDDD) over the measured
  periods (idd_ua), 1.241 uA at tt, 27 C, and the worst excursion of the
  series stacks' middle nets beyond the rails (stretch rows
  clock_stack_below_vss and clock_stack_above_vdd); E1 and E2 still dip
  below VSS (clock_e_below_vss).

## Cost

The kit's rhigh and rppd are r3_cmc instances with a thermal node each;
readout's netlist now holds 37 of them where it held 192, the search is one
transient, and each transient ends once the edges it measures are in:
ngspice's autostop on two .meas lines of benches/clock.sp (P1's 12th rise
after 3 us, one more than the measurement's 10 whole cycles need, and phase
1's 4th rise after 61 us, so that CLKOUT has risen 3 times in code b's
window), and on phase 1's 11th rise after 3 us in bench clock_supply. A
dead or slow clock runs to the transient's end. The autostop sets no
breakpoint, so a run is the same up to its end: the tt, 27 C run (`signoff
sim signoff/readout.toml clock --corner tt --at temp=27 --schematic` on a
clone of 8a9274b with the change, alone on the machine) chose code 4 and
read 91.5585 kHz, as the CI run of a42e8e5 did, and ended its measurement
transient at 133.2 us instead of 170. The measurement now holds 11 whole
cycles where it held 14 to 16, so the rows on the gaps and the duty cycles
look at fewer of them: in the CI run of 2c4e59c nonoverlap read 84.3 to
123.6 ns as in that of a42e8e5, while clock_gapdiff's greatest moved from
0.487 to 0.600 ns and clock_duty2's least from 48.34 to 48.28 %. The clock
bench keeps the option set it had (trtol 1, chgtol 1e-15, rshunt; numerics
below).

| clock run, tt, 27 C | time points | iterations | CPU, s | how measured |
|---|---|---|---|---|
| 0ea223a, four transients, 350 us | 38,775 | 122,079 | 878 | `/usr/bin/time ngspice -b run.sp` on a copy of the run folder, beside ten other runs on the 8 cores |
| long segments, one search transient, 285 us | 32,215 | 102,860 | 668 | the same, at once with the row above |
| the same, in the CI run of a42e8e5 | 32,215 | 103,547 | 210 | ngspice's analysis time in its run.log, eight runs at a time |
| with the autostop, 248 us | 28,188 | 90,746 | 117 | ngspice's analysis time, the run above alone |

At ff_hot, 85 C the run took 42,833 time points and 135,658 iterations at
0ea223a and 37,172 and 120,220 with the long segments (ngspice's rusage).
The autostop saves most where the clock runs fast: in the CI run of
2c4e59c the design's measurement transients ended at 115 to 151 us, and
under the fault rhigh_halved the search ended at 77 to 104 us and the
measurement at 80 to 136 us. The 40 CPU-s aimed at are not reached: with
the autostop a run at the bench's option set takes 117 s of ngspice's
analysis time alone (the table). At ngspice's default trtol and chgtol a
design run takes 49 to 77 s with eight at a time, but stops are common
(below).

A whole `make test`: at 0ea223a 15,236 CPU-s (user 15,106 plus system
130, `/usr/bin/time make test` in a clone, run beside this work on the same
machine; the plan's F9 gives 8,016 for a quiet CI run of 0ea223a); in the
CI run of a42e8e5 11,664 CPU-s (user 11,557, system 107) and 68 minutes on
the 8 cores, of which the faults check took 54 (signoff runs a fault's 15
clock runs one after another, three faults at once). With the autostop, in
the CI run of 2c4e59c (`.ci/run` on a clean clone, under `/usr/bin/time`):
9,346 CPU-s (user 9,248, system 98) and 51 minutes, of which the faults
check took 36, spec 12, the layout checks 4 and pytest 2. The plan's 45
core-minutes for `make test` are not reached (156), nor its 2 cores in 60
minutes.

With the input chopper and the preamplifier in readout a clock run costs
more: 163 s of analysis time at tt, 27 C against 119 s with the two blocks
taken out of a copy of the same run folder, the two side by side (152 s
with VDDA held at 0, 141 s without the preamplifier's row dummies and MOS
capacitors), so most of it is the 42 more PSP instances, not their
activity. signoff gives each fault the run's jobs divided by the number of
faults, five here, so at `-j 8` each clock fault ran its 15 runs one after
another. The Makefile now passes twice the core count: the faults check
took 20 minutes in a CI run of d04410e (`.ci/run` on a clean clone), where
it took 36 at 2c4e59c.

The clock benches now drive the pins as every readout bench does: the
detector's 100 kohm from V_CM into INP and INN on V_CM, both at the
sizing's 0.4 V (the readout netlist's `.csparam chop_vcm_v`); they had
held both pins at 0.6 V. INP also carries 1 pF for the detector's and its
wiring's capacitance. Without it, in the CI run of 0250b97, ngspice stopped
3 of the 15 runs of nonoverlap_shorted (tt at every temperature, "trouble
with node inp"), so signoff judged that fault not caught; with it the same
three runs completed by hand.

## Numerics: why the clock benches keep their option set

ngspice stops some clock runs with "timestep too small". A stopped run
(the fault startup_removed at ss_cold, 27 C, stopped at 0.364 us of the
supply ramp under `.options method=gear`) rerun with `set ngdebug` prints
"non-convergence, node clkout is nan" from the first rejected step on:
one Newton iterate of a rejected step holds NaN, and as we read ngspice's
source (dctran.c, niiter.c) the retry at a smaller step starts from the
node voltages of the failed attempt, so every retry fails until the step
is below its least. The node or device ngspice names (CLKOUT, the bias
cell's Q1 or Q2, node X) is the first that fails the convergence test, not
the source of the NaN.

The probe study/osdi_nan.c, loaded into ngspice, reports each evaluation
of an OSDI model given a terminal beyond 3 V or making NaN. In that
stopped run the first step past 0.364 us (the supply at 0.50 V, the bias
cell off under the fault) gave the clock generator's cross-coupled NORs
and drivers iterates of tens to a hundred volts (P1B 139 V, D1 107 V), the
next ones the oscillator's comparator and latch nodes some thousand volts
(N31 -2,964 V, N41 1,736 V, R -2,472 V), and then the kit's PSP103 made NaN
at a gate of 1.9e12 V. Alone, a kit NMOS whose gate a source ramps to 1e9 V
and drain to -1e8 V does the same, and ngspice stops
(tests/test_osdi_nan.py); at 1e6 V it still evaluates. ngspice's built-in
devices limit each Newton step of their junction and gate voltages; the
kit's PSP103 Verilog-A has no $limit, so nothing bounds the iterates of the
logic's regenerative loops when a step of tens of nanoseconds crosses a
flip. Smaller steps there (trtol 1, chgtol 1e-15) make that rarer.

The clock bench at every corner and temperature on readout's schematic,
the design and the three clock faults, each a clone of 8a9274b with the
bench's .options line replaced (batches on this machine, 2026-12-21, by
scratch scripts, eight runs at a time on the 8 cores; a batch was ended
early where its rate was plain, so the counts are of the runs that ran to
their end or stopped, and the design's columns are means over its runs
that ran to the end). study/clock_stops.sh packages those steps; run from
a clone at 8a9274b with the first row's options it stopped the same 11
runs (rhigh_halved 4, nonoverlap_shorted 4, startup_removed 3), and the
design's runs took 7,892 time points on average, as in the batch: the
stops do not vary from run to run.

| option set | stopped runs | time points a design run | analysis s a design run |
|---|---|---|---|
| gear, rshunt, reltol 2e-3, abstol 1e-11 (default trtol and chgtol) | 11 of 60 (design 0 of 15) | 7,892 | 60 |
| gear alone | 8 of 27 | 10,096 | 77 |
| gear, reltol 2e-3, abstol 1e-11 | 3 of 36 | 7,768 | 49 |
| gear, 20 ns internal step | 3 of 25 | 18,189 | 82 |
| gear, rshunt, 20 ns internal step | 3 of 23 | 18,228 | 85 |
| the bench's set: gear, trtol 1, chgtol 1e-15, rshunt, reltol 2e-3, abstol 1e-11 | 1 of 60 in the CI run of a42e8e5, 0 of 60 in that of 2c4e59c | 32,215 (its tt, 27 C run in the CI of a42e8e5) | 210 (the same run) |

Probes under `.options method=gear`, each a change of the netlists of
those clones by hand, not kept: the npn13G2 (VBIC) replaced by a level-1
Gummel-Poon npn stopped 19 of 49 runs; the rhigh and rppd segments as plain
resistors, 12 of 51; 200 fF on E1 and E2 (the long inverters' dip below
VSS), 5 of 26; every dummy removed, 6 of 26. KLU in place of Sparse stopped
the startup_removed run above at the same time. So the stops follow the
iterates, not one model's output, node or solver; the option set with trtol 1 and chgtol 1e-15
takes smaller steps on the logic's edges and stopped 1 of 60 and 0 of 60
in two CI runs, and the clock benches keep it. A stop is not a circuit failure, but signoff
voids a stopped run, so a fault whose run stops is judged not caught
(tests/misses.md).

## The slow supply (second review, case 3)

Bench clock_slow (benches/clock_slow.sp, post script
benches/clock_slow_post.py) is the clock bench's search at 27 C followed by
one run in which both supplies and the trim bits ramp from 0 to 1.2 V in
10 ms, HOLD and TRIMEN at 0, at the corner's temperature; it prints
fchop_slow_khz after the ramp, 0 when fewer than 10 whole periods follow.
Its row would be chop_frequency_slow (70 to 130 kHz at every corner). The
bench is not in the sign-off run (signoff/readout.toml says why): no run of
it has completed, so neither its figure nor its cost to the end is known.

Runs by hand with `signoff sim` on readout's schematic at dd457bd's
netlists and benches (trtol 1), five at once on the 8 cores beside the
sign-off run (logs in a scratch copy, not kept):

| corner | T, C | code | what the run showed | CPU to the stop |
|---|---|---|---|---|
| tt | 27 | 4 | ngspice stopped the ramp run at 4.93 ms (supply 0.59 V), "timestep too small", node CLKOUT | 14.0 min |
| ss_cold | -20 | 6 | stopped at 6.63 ms (0.80 V), node X of the bias cell | 16.8 min |
| ff_hot | 85 | 1 | stopped at 5.06 ms (0.61 V), the bias cell's Q2 | 26.2 min |
| sf_hot | 85 | 5 | stopped at 5.18 ms (0.62 V), the bias cell's Q1 | 27.9 min |
| fs_cold | -20 | 3 | stopped at 5.79 ms (0.70 V), the bias cell's Q2 | 13.1 min |

The search runs before the ramp completed at every corner and chose the
sizing's codes. A rerun of the tt run with its nodes written out showed
nothing switching in the last 1.4 us before the stop, the bias cell running
(EN1 at 6 mV, EN2 at the supply): the stops fall where the supply passes
0.6 to 0.8 V and the clock's logic starts on it, and trtol 1, which ended
the stops of the 1 us ramp, does not end these. Earlier runs with trtol 7
stopped too (788f2d5: tt at 6.66 ms, CLKOUT). So case 3 for the whole
clock stays open (`readout:spec:chop_frequency*` in signoff/pending). What
is shown: the bias cell alone starts at DC on a 10 ms ramp at every corner
(bench bias_slow in the sign-off run, and probe decks at -20, 27 and 85 C,
doc/bias.md), through no capacitor.

Under the fault startup_removed, probe decks of the bias cell alone (no
start-up, no GP capacitor; doc/bias.md) start on the 10 ms ramp at all
fifteen corners and temperatures, through leakage, while on the 1 us ramp
they stay off at tt, ss_cold, sf_hot and fs_cold, -20 C. So the slow-ramp
row would not catch the fault; chop_frequency does (below). Runs by hand of
clock_slow under the fault (trtol 7, chgtol 1e-15) were all stopped by
ngspice before the ramp's end (4.9 to 9.7 ms).

## Faults

All three clock faults are [[fault]] entries of signoff/readout.toml, and
in `signoff run -j 15 signoff/readout.toml` at dd457bd (logs
build/signoff/readout/faults/NAME/run/spec/clock/) none of their 45 runs
was stopped by ngspice.

nonoverlap_shorted (tests/faults/nonoverlap_shorted.patch) takes the
starved inverters' PMOS PS1 and PS2 from VDDD instead of the starving legs,
in the device tables that both the netlister and the layout read, so M1
and M2 charge in a gate delay and the delay is shorted. All fifteen runs
(`signoff sim signoff/readout.toml clock --schematic` on a patched clone of
2c4e59c's tree) read nonoverlap_ns of 0 to 11.2 ns against the row's 50:
caught. Its earlier form fed each phase's buffers F1 and F2 from the
phase's own drive, which left E1 and E2 on the long inverters' drains
alone; in the CI run of a42e8e5 ngspice stopped its run at fs_cold, -20 C,
and signoff judged the fault not caught (tests/misses.md). The form was
changed so that no net hangs on drains alone; the stop's cause is the one
above, not the fault.

rhigh_halved (tests/faults/rhigh_halved.patch, doc/oscillator.md) halves
every section of the threshold ladder after C is sized. The search runs to
the top code (code 1 at ss_cold) and the clock reads 83.2 to 172.6 kHz; at
ff_hot at every temperature and at fs_cold at 27 and 85 C it is over
130 kHz (at tt, 85 C 129.3): caught.

startup_removed (tests/faults/startup_removed.patch) deletes the start-up's
rows from the bias cell's table (MIP, MIP2 and MS, MIN2, the sense npn QS),
which the netlister and the layout both read. The clock did not start at
tt, ss_cold, sf_hot and fs_cold at -20 and 27 C, nor at ss_cold, 85 C,
nor at ff_hot, -20 C: fchop_khz = 0. In that run signoff judged the item an
error: the clock bench read QS's collector EN1 for its VCE, which the
faulted netlist lacks, and ngspice's error voided every run. The readout
netlist now says how many sense npns the bias cell holds (.csparam
bias_qs_n) and the benches read EN1 only when there is one
(tests/test_clock_bench.py holds both netlists); a run by hand at tt,
-20 C of the faulted netlist then completed with fchop_khz = 0, and in the
CI run of a clean clone of bb46264 (`.ci/run`, its `make test`) signoff's
faults check judged all five faults caught, startup_removed with the same
ten dead points as above.
