# Oscillator: the chopping clock

The plan (architecture), section 1 item 4 (oscillator), section 2
(chop_frequency), section 3 F1; the design review, R5, R9, R11, R12, R14;
the second review of the plan, case 1.

## Circuit

The bias cell's PMOS gate GP (a port of the bias cell) mirrors its current
I into two legs: the charge leg MPC and the threshold leg MPT, which sets
V_TH = I R_TH across the rhigh ladder rth. An SR latch (Q, QB) steers the
charge current into C1 while Q = 1 and into C2 while Q = 0; the capacitor not
charging is held at VSS by its reset switch. Comparator 1 (C1 against V_TH)
clears Q, comparator 2 (C2 against V_TH) sets it. So each half period is the
time to charge C to I R_TH, which is R_TH C whatever I is, plus the
comparator's and the latch's dead time; Q is phase 1, 50 % by symmetry.
The steering and reset switches take the latch's state through its buffers,
PH1 and PH1B, not from Q and QB: on a supply ramp of 1 ms (a run of the
readout schematic by hand, tt, 27 C) the clock stayed dead, first with
both capacitors charged past V_TH and Q = QB = 0 (both steering switches on,
neither reset), and then, once changed to reset C1 from PH1B, with the latch
left halfway (Q and QB near 0.43 V) half opening every switch and holding
both capacitors at VSS. From the buffers one capacitor always charges while
the other is held, and the same ramp ran from 0.49 ms on (56 rising edges
to 1.09 ms).

| part | devices | cell |
|---|---|---|
| charge and threshold legs MPC, MPT; comparator tails K1, K2 and second-stage loads SL1, SL2; input pairs A1 B1, A2 B2 (common centroid) | sg13_lv_pmos W 2 L 2 um, 2 fingers each (I each leg) | osc_p2 |
| comparator mirror loads L11 L21, L12 L22 | sg13_lv_nmos W 2 L 2 um, 2 fingers each | osc_n2 |
| steering switches SW1 SW2; the logic's pull-ups; the CLKOUT driver (4 fingers) | sg13_lv_pmos W 2 L 0.5 um | osc_pu |
| second stages XS1 XS2; reset switches; trim switches XT0..XT2; the logic's pull-downs; the CLKOUT driver (2 fingers) | sg13_lv_nmos W 2 L 0.5 um | osc_nu |
| long, weak inverters after each comparator | W 0.5 L 10 um, PMOS and NMOS | osc_pl, osc_nl |
| R_TH: 138 rhigh segments in four sections, w2 (VTH to T2), w1, w0, r0 (T0 to VSS) | rhigh W 0.5 L 10 um | rth |
| C1, C2 | cap_cmim, 8 x 5 units of 5 x 5 um each, dummies around | ctime (twice) |

Why these choices, each tried on a prototype deck run by hand (not kept):

- Two capacitors and a latch, not one capacitor with a reset pulse and a
  toggle: with one capacitor the reset pulse's width was a race between the
  comparator's recovery and the latch, and the toggle took runt clocks,
  skipping cycles. With two, a comparator's output stays up until the latch
  has flipped, because its capacitor is reset only then.
- The comparator is a PMOS pair (V_TH is 0.2 to 0.6 V) on an NMOS mirror,
  then an NMOS common-source stage on a PMOS current source. Its output
  moves at I over the next gate's capacitance, so the next gate is a long,
  narrow inverter (W 0.5 L 10 um): its crowbar current over the slow edge
  is a few hundred nA at most, where a W 2 L 0.5 um inverter drew several uA.
- `.options method=gear` in the benches: trapezoidal integration rang
  numerically on the latch's nodes (a 0.3 mV, 20 ns ringing) and moved the
  frequency by up to 20 % between runs of one circuit.

HOLD = 1 forces Q = 1 through the latch's set side and holds C1 at VSS, so
the clock stops with phase 1 held and the bias on. CLKOUT = PH1 AND TRIMEN,
driven from VDDD through 4 PMOS and 2 NMOS fingers (10 pF in 60 ns or so),
and held at VSS while TRIMEN = 0.

## Sizing

sizing/oscillator.tcl derives everything from the specification and the
plan; the figures below are its output (build/sizing.txt and
build/params.tcl of `make test` at f789ec2):

- R_TH nominal 3 Mohm, 92 rhigh segments: V_TH = I R_TH is 0.3 V at tt.
- The trim ladder: 3 bits, code = 4 TRIM2 + 2 TRIM1 + TRIM0, a bit at 1
  bypasses its section (an NMOS switch across it), so code 0 is the top and
  code 7 the bottom. Sections r0 = 55, w0 = 10, w1 = 23, w2 = 50 segments
  give 138, 128, 115, 105, 88, 78, 65 and 55 segments: 0.598 to 1.5 of the
  nominal, adjacent codes at most 1.2 apart (78 / 65). The sizing searches
  the integer sections for the least largest step and asserts both bounds.
- C: the half period at 94.1 kHz less the dead time, over the nominal R_TH,
  less the timing node's parasitic capacitance (66 fF: half the input
  pair's gate, its switches' drains); 40 units, 1.53 pF each capacitor.
- The dead time, by hand: the first stage's output falls 0.3 V under the
  current the ramp's slope gives a weak-inversion pair (gm t S), then the
  second stage's load charges the long inverter's gates (0.4 of Cox W L,
  below threshold) to VDD / 2: 0.76 us at tt, 27 C, and it scales with I at
  every corner and temperature.
- The predicted frequency at every corner and at -20, 27 and 85 C, with the
  code the search would pick at 27 C, goes to build/sizing.txt
  (fchop_CORNER_TEMPc_khz, osc_code_CORNER). The block draws six legs of I
  (osc_legs), 0.79 uA at ff_hot by the formula.

## Figures

From `make test` (its `signoff run signoff/readout.toml`) at commit
f789ec2, bench clock on readout's schematic, the row chop_frequency's items
(run logs build/signoff/readout/spec/clock/CORNER_temp_T/run.log; report
build/signoff/readout/report.json). The code is the one the search chose at
27 C, the sizing's beside it; each fchop is phase 1's over 10 periods with
TRIMEN = 0 at that temperature and the code held, the sizing's prediction
(build/sizing.txt, fchop_CORNER_TEMPc_khz) in brackets. CPU is ngspice's
analysis time of the row's three runs (each four transients), on this
machine with other runs beside it.

| corner | code chosen (sizing's) | fchop -20 C, kHz (predicted) | fchop 27 C | fchop 85 C | CLKOUT at the check, 27 C | vce_max_v | CPU s a run |
|---|---|---|---|---|---|---|---|
| tt | 4 (4) | 82.4 (83.5) | 92.4 (93.1) | 103.7 (106.4) | 92.3 | 1.033 | 87 to 99 |
| ss_cold | 6 (6) | 81.3 (82.6) | 91.1 (92.1) | 104.1 (105.1) | 91.2 | 1.027 | 85 to 95 |
| ff_hot | 1 (1) | 83.0 (83.7) | 92.3 (93.3) | 100.1 (106.7) | 92.3 | 1.033 | 107 to 109 |
| sf_hot | 5 (5) | 81.1 (83.9) | 90.7 (93.6) | 103.2 (106.9) | 90.7 | 1.031 | 97 to 107 |
| fs_cold | 3 (3) | 84.4 (83.6) | 94.4 (93.2) | 104.9 (106.4) | 94.6 | 1.035 | 88 to 101 |

Every run's search was at 27 C and its measurement at the row's temperature
(temp_search_*, temp_meas_c; the post script checks both). All fifteen lie
in 81.1 to 104.9 kHz, inside 70 to 130; the search picked the sizing's code
at every corner, and the bench reads 0 to 6 % under the prediction (its
dead time is the hand model's, its step 50 ns). CLKOUT followed phase 1 in
every search (fclk and fph agree to 0.02 kHz) and stayed at VSS in every
measurement (clkout_max_v under 0.4 mV).

The fifteen runs take 85 to 109 s of CPU each, about 24 core-minutes in
all: more than the 15 core-minutes aimed at. A 100 ns step halves it, but
then ngspice stopped 9 of 15 runs ("timestep too small" on the bias cell's
Q1), so the step stays at 50 ns.

Since then the clock generator joined readout, the oscillator's switches
took the buffered phases, the bias cell's start-up came to compare currents
and the clock benches to run with trtol 1; the current figures are in
doc/clock.md (`signoff run -j 15` at dd457bd): all fifteen runs complete,
80.7 to 104.4 kHz, the codes the sizing's.

Under the fault rhigh_halved (every section of R_TH halved after C is
sized), listed as a [[fault]] and run by signoff's faults check (logs
build/signoff/readout/faults/rhigh_halved/run/spec/clock/), the search runs
to the top code and the clock runs fast. In the signoff run of a clean
clone of 788f2d5 (trtol 7) ngspice stopped two of the fifteen runs and
signoff judged the item an error; in the run at dd457bd (trtol 1) all
fifteen completed, figures outside 70 to 130 kHz in bold, and the fault is
caught:

| corner | code chosen | fchop -20 C, kHz | fchop 27 C | fchop 85 C |
|---|---|---|---|---|
| tt | 0 | 102.2 | 114.3 | 129.3 |
| ss_cold | 1 | 83.2 | 93.2 | 106.5 |
| ff_hot | 0 | **140.7** | **157.0** | **172.6** |
| sf_hot | 0 | 90.8 | 101.7 | 115.7 |
| fs_cold | 0 | 122.0 | **136.5** | **153.2** |

## Trim procedure at CLKOUT

For a user trimming a packaged chip (the plan, F1; second review, case 1):

1. Power the chip at 1.2 V, HOLD = 0, TRIMEN = 1, CLKOUT loaded as on the
   board (the bench uses 10 pF), at 27 C.
2. Set code 2 (TRIM2 TRIM1 TRIM0 = 0 1 0) and read CLKOUT's frequency f_2;
   set code 5 (1 0 1) and read f_5.
3. Each half period is T = k R(code) + t_d, with R(code) in segments from
   the table above (the sizing writes it, build/params.tcl osc_seg_cN).
   From T_2 = 1 / (2 f_2) and T_5 = 1 / (2 f_5) solve k and t_d, predict
   every code's frequency and choose the code nearest 94.1 kHz in ratio.
4. Set that code, read CLKOUT once more to check it, and store the code.
5. Set TRIMEN = 0: CLKOUT stops (held at VSS) and draws no current.

The clock bench (benches/clock.sp) does exactly this in one ngspice run at
each corner, then measures phase 1 at the row's temperature with the code
held.
