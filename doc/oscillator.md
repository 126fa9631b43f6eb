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
| R_TH: 25 long rhigh segments in four sections, w2 (VTH to T2), w1, w0, r0 (T0 to VSS), one dummy segment at each end | rhigh W 0.5 L 55.5 um | rth |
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
build/params.tcl of `make cells` on the working tree of the long-segment
change, parent commit 0ea223a):

- R_TH nominal 3 Mohm: V_TH = I R_TH is 0.3 V at tt. It is drawn in long
  rhigh segments (W 0.5 L 55.5 um, 180.03 kohm each at tt, 27 C), so the
  nominal is 16.66 segments, kept as a real number so that the span below
  is judged against it and not against a rounded count.
- The trim ladder: 3 bits, code = 4 TRIM2 + 2 TRIM1 + TRIM0, a bit at 1
  bypasses its section (an NMOS switch across it), so code 0 is the top and
  code 7 the bottom. Sections r0 = 10, w0 = 2, w1 = 4, w2 = 9 segments
  give 25, 23, 21, 19, 16, 14, 12 and 10 segments: 0.600 to 1.500 of the
  nominal, adjacent codes at most 1.2 apart (12 / 10). The sizing searches
  the integer sections for the least largest step and asserts both bounds.
- A segment's resistance is summed from the kit model's own terms: 1360
  ohm/sq over the drawn width less 0.08 um (weff, then the model's xw), and
  80 ohm um / W at each end. A one-device .op of the kit's rhigh
  (benches/passives_op.sp, tt, 27 C) gives 180.04 kohm against the sum's
  180.03. The formula used before (heads of 1568 ohm and 0.04 um off the
  width, fitted to one ngspice look-up of the 10 um unit) gave 180.5 kohm
  for a 60 um segment, where the kit gives 194.6; with 194.6 kohm the
  nominal is 15.4 segments and no ladder of whole sections keeps both the
  1.2 step and the 0.6 bottom (the best has 11 / 9), so the segment is
  55.5 um long.
- The string used to be 138 unit segments (W 0.5 L 10 um). Each kit rhigh
  is an r3_cmc instance with a thermal node, so readout's netlist now holds
  37 rhigh and rppd lines (25 and one dummy line in rth, 10 and one in the
  bias cell's rptat), where it held 192; tests/test_resistor_count.py counts
  them and fails above 40. Extracted, each dummy is an instance of its
  own: the bias and oscillator netlists of `signoff run
  signoff/readout.toml --only lock,drc,lvs,pex` on that tree hold 39. The
  clock bench at tt, 27 C on readout's
  schematic (`signoff sim signoff/readout.toml clock --corner tt --at
  temp=27`, benches/clock.sp of 0ea223a) took 175 s of ngspice analysis
  time, against 275 s for the same command on a clone of 0ea223a, run
  minutes apart beside other runs on this machine; both chose code 4, the
  sizing's, and ran at 91.50 kHz (1.7 % under the prediction) and 91.61 kHz.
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

## Supply

Bench clock_supply (benches/clock_supply.sp) feeds the bias cell, the
oscillator and the clock generator each from its own VDDD source, wired as
in readout, at the sizing's code for the corner; doc/clock.md gives its
figures for the whole path. The oscillator draws its six legs of I (the
charge and threshold legs, two comparator tails, two second-stage loads)
and the logic's switching and crowbar current. Its NMOS unit fingers leak:
a W 2 L 0.5 um finger off at ff, 85 C passes 26 nA (one-device .op of the
kit's model at Vds 1.2 V), where a W 0.5 L 0.13 um finger passes 0.8 nA.

On the schematic the oscillator draws 0.834 uA at tt, 27 C and 1.486 uA at
ff_hot, 85 C (`signoff sim signoff/readout.toml clock_supply --schematic`
on the working tree of the clock path's rework, parent 0ea223a), where its
six legs of I come to 0.604 and 0.791 uA; before the keepers joined its
rows it drew 0.791 and 1.341 uA (a probe deck of our own, one source a
row, the same long segments). Extracted, it draws 1.016 uA at tt, 27 C
(doc/clock.md, supply).

We tried three times to cut the oscillator's share, each on the readout
schematic with `signoff sim` (clock and clock_supply) and probe decks of
the path with one source a row, none of them kept:

1. The charge leg at I / 2 into half the capacitance, each comparator's
   tail and load at I / 2 and switched off while its capacitor is reset,
   and the logic's NMOS drawn as W 0.5 L 0.13 um fingers. The path drew
   0.641 uA at tt, 27 C and 1.019 uA at ff_hot, 85 C. But a comparator
   woke with its first stage's output low, so its second stage tripped
   falsely: at ff_hot phase 1 ran runt half periods, CLKOUT missed them,
   the search chose code 3 and the clock read 148.9 kHz at 85 C.
2. The tails kept on at I / 4 (two fingers in series) and only the loads
   switched, with an NMOS clamp on the second stage's output while its
   capacitor is reset. The clamp released the latch's reset input before
   the latch had flipped, and Q and QB sat halfway for a tenth of each
   period: 4.45 uA in the oscillator at ff_hot, 85 C.
3. Nothing switched: tails I / 4, loads I / 2, charge leg I / 2. After a
   short reset pulse Q and QB sat at 0.6 V for microseconds (sf_hot,
   85 C, 4.79 uA in the oscillator; 3.36 uA with W 2 L 0.5 um NMOS).

In each, ngspice also stopped some clock runs ("timestep too small") at the
latch's slow flips (doc/clock.md, numerics, gives what we found of the
stops' cause). The reason is the same throughout: at half the current
the comparator's output rises too slowly for the latch, whose set and reset
pulses end before it has flipped. A latch with hysteresis or a comparator
with a faster output stage would fix it, which is a redesign of the
oscillator's logic; the oscillator stays as designed, with six legs of I.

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
