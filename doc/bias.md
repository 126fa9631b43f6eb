# Bias cell: the delta-VBE current source

The plan (architecture), section 1 item 4 (bias), section 3 (F5, F6, F7);
the design review, R6; the second review of the plan, case 3.

## Circuit

| part | devices | cell |
|---|---|---|
| PMOS mirror: M3 (npn side, to X), M4 (diode, GP), M5 (output IOUT) | sg13_lv_pmos, 2 fingers of W 2 um L 2 um each, common centroid 3 4 5 5 4 3 | pcore |
| level shift: M1, NMOS diode from X down to A | sg13_lv_nmos, 2 fingers of W 2 um L 2 um | ncore |
| Q1 (1, diode connected on A, emitter on VSS); Q2 (8, bases on A, collectors on GP, emitters on E2) | npn13G2, one row, Q1 in the middle, one dummy at each end, each in its own p-tap ring | qarray, npn1 |
| R_P, from E2 to VSS | 10 long rppd segments W 0.5 um L 105 um in series, one dummy segment at each end | rptat |
| start-up | MIP (four weak PMOS W 0.5 L 10 in series, from VDDD to EN1, gates on X) pulls EN1 up; QS (one npn13G2, base on A, emitter on VSS, collector on EN1) copies Q1's current and pulls EN1 down; MIN2 and MIP2 invert EN1 to EN2; MS (PMOS) pulls X up while EN2 is low | su_long, npn1, su_n, su_p |

The bias cell's rows are written once, in schematic/bias_parts.tcl, which
the netlister and the layout both read.

M3 and M4 carry equal currents I1 and I2; Q1's VBE equals Q2's plus
I2 R_P, so

    I R_P = UT ln(N I1 / I2),   N = 8.

No MOS pair sits in that loop: the mirror's error enters only through the
logarithm. M1 carries Q1's current and lifts X one VGS above A.

### Start-up

The plan (section 2) asks for a start-up that works at DC, through no
capacitor, and the second review's case 3 gives the reason: a tile's
regulator may rise in 10 ms. The start-up compares two currents on EN1.
MIP, from VDDD with its gates on X, gives some nA while the core is off (X
sits some 0.7 to 1.0 V up, leakage holding it); QS,
whose base sits on A as Q1's does, sinks a copy of Q1's current, some 80
to 140 nA while the core runs and picoamperes while it is off. So EN1 is
high exactly while the core is off; then EN2 is low and MS pulls X up,
which turns Q1, QS and Q2 on. Once the core runs QS pulls EN1 to 17 mV or
less, EN2 sits within 0.2 mV of VDDD and MS is off. No voltage is compared
with a threshold: the stalled and the running X overlap across the
temperature range (0.62 to 0.82 V stalled, 0.66 to 1.0 V running, in the
probe runs below), which is what defeated the cell before.

Four MIP fingers in series: with one, EN2 stopped at 1.06 V at ff_hot,
85 C (MS half on); with four, the margins above. While the core runs MIP's
current flows through QS to VSS: about 1 nA at tt and 26 and 53 nA at
sf_hot and ff_hot, 85 C, where X sits lowest (bench bias's idd_na less three
times iout_na, the signoff run below), 0.05 uA of the 4 uA supply. MIP no longer draws from
GP, so its current no longer adds to the output (it did by 3.8 nA at
ff_hot before, attempt 3b below).

Probe decks of the bias cell's schematic alone (supplies ramped in 1 us,
run by hand, not kept; the time until the output current reaches half its
final value, five corners at -20, 27 and 85 C):

| start-up | slowest start | corner | output current at ff_hot, 85 C |
|---|---|---|---|
| before (MIP from GP, MIN and MD sensing X, no capacitor on GP) | 52 us | ss_cold, -20 C | 144.4 nA |
| before, with the 0.92 pF MiM capacitor on GP (the cell at 788f2d5) | 10 us at every corner in the clock bench | | 144.4 nA |
| now (MIP from VDDD, QS sensing Q1's current) | 1.44 us | ss_cold, -20 C | 138.3 nA |
| now, on a 10 ms ramp | half the final current at 5.3 to 7.7 ms (the supply at 0.64 to 0.92 V) | | 138.3 nA |
| without the start-up (the fault startup_removed) | does not start (0.01 to 0.04 nA) at tt, ss_cold, sf_hot and fs_cold, -20 C; starts through leakage at 27 and 85 C | | |

In the readout the capacitance that the oscillator's and the clock
generator's mirrors hang on GP made the old start-up slower still: with the
capacitor removed and the old start-up, the clock bench's first edge of
phase 1 came at 145 us at ss_cold, -20 C (signoff sim of the readout
schematic, run by hand). The GP capacitor of 788f2d5 to df3f61e had hidden
that: on the 1 us ramp it started the core through its coupling, with or
without the start-up branch, so the fault startup_removed could not fail
chop_frequency (doc/clock.md). It is gone, and with it 2822 um2.

R_P is rppd: 260 ohm/sq at +/-10 % and +170 ppm/K, against rhigh's
1360 ohm/sq at +/-25 % and -2300 ppm/K (the plan, F7). With UT ln 8 / R_P
the spread over the corners is then that of UT / R_P alone, 1.70 from
ss_cold to ff_hot by the sizing's formula (`ipred_spread` in
build/sizing.txt).

## Attempts

The cell at 52cbae2 had R_P in rhigh and an NMOS pair M1 (diode, on Q1) and
M2 (gate X, on R_P) in the loop; its current spread 4.1 times from ss_cold
to ff_hot. Each attempt below is rerun by `python3 study/bias_attempts.py`
(flat ngspice decks of the schematic, the bench's 1 us ramp, five corners;
the table is that script's output at commit 6db96fa). UT ln 8 / R_P uses
R_P read off a copy of the string in the same deck.

| attempt | circuit | tt | ss_cold | ff_hot | sf_hot | fs_cold | ff_hot / ss_cold |
|---|---|---|---|---|---|---|---|
| 0 | the cell at 52cbae2, R_P in rhigh | 108.7 nA, +5.7 % | 55.8, -10.7 % | 229.0, +22.8 % | 134.2, +19.3 % | 96.6, -6.7 % | 4.11 |
| 1 | the same cell, R_P in rppd | 106.3, +5.8 % | 68.2, -12.1 % | 170.5, +29.5 % | 129.2, +19.7 % | 88.8, -6.1 % | 2.50 |
| 2 | rppd, NMOS cascodes (8 fingers W 2 L 0.5) on M1 and M2 | 104.5, +4.0 % | 71.7, -7.6 % | 156.1, +18.6 % | 119.8, +10.9 % | 92.3, -2.4 % | 2.18 |
| 3 | rppd, Q2's bases on A, no MOS pair in the loop, MIP one finger | 103.6, +3.1 % | 78.6, +1.2 % | 149.1, +13.3 % | 114.3, +5.9 % | 96.3, +1.8 % | 1.90 |
| 3b | attempt 3, MIP two fingers in series (drawn) | 103.6, +3.1 % | 78.6, +1.2 % | 144.4, +9.7 % | 113.7, +5.3 % | 96.3, +1.8 % | 1.84 |

Where the error of attempt 1 came from, read off its operating point at
ff_hot on a probe deck of the same circuit (run by hand, not kept): M2's
drain sat 0.42 V above its source and M1's (a diode) 0.16 V; at that
current an sg13_lv_nmos of L 2 um needs 11 mV less VGS at the larger VDS
(a DC sweep of one device, about 42 mV/V; the same probe deck with the
pair's fingers at L 10 um still left 8.6 mV, so longer fingers do not
remove it). Those 11.8 mV add to the 64.2 mV of UT ln 8: +18 %.
The mirror's two sides, at 0.53 V and 0.25 V across M3 and M4, gave I1 4.6 %
above I2, which enters twice (once through the npns' logarithm, once as the
NMOS pair's VGS at unequal currents): +5 %. MIP leaked 4.9 nA from GP at
ff_hot. At ss_cold the signs turn: M2's drain sits lower than M1's, -6 mV,
-14 %. Attempt 2 equalises the pair's drain voltages but leaves the pair's
VGS at unequal currents; attempt 3 removes the pair from the loop. The
residue of attempt 3 at ff_hot is MIP (7 nA, 5 %; 3.8 nA with two fingers
in series), the npns' own departure from UT ln 8 at 85 C (about 3 %) and the
mirror, now through the logarithm alone.

Without its start-up, the cell of attempt 3b stays off at all five corners
on the 1 us ramp (about 0.01 to 0.4 nA; probe deck, not kept).

## Figures after extraction

From `make test` (its `signoff run signoff/readout.toml`) on the tree of
commit bbaab85, on the extracted netlists (report
build/signoff/readout/report.json; run logs
build/signoff/readout/spec/bias*/CORNER/). Bench bias: supplies ramped 0 to
1.2 V in 1 us; bias_slow: in 10 ms. ipred is the sizing's UT ln 8 / R_P at
the corner's sheet resistance and temperature; the error is the post
script's ierr_pct, held within +/-20 % by the own row bias_error. The
cell of 52cbae2 (rhigh R_P, NMOS pair in the loop) is beside it, from its
signoff run at 1c63bdc.

| corner | iout_na | ipred_na | error | idd_na | iout_na, 10 ms ramp | vce_max_v (1 us / 10 ms) | VSD of M3, V | at 52cbae2: iout_na, error |
|---|---|---|---|---|---|---|---|---|
| tt | 103.61 | 100.46 | +3.1 % | 309.9 | 103.61 | 0.884 / 0.823 | 0.359 | 108.66, +5.7 % |
| ss_cold | 78.59 | 77.62 | +1.2 % | 233.6 | 78.59 | 0.920 / 0.762 | 0.203 | 55.78, -10.9 % |
| ff_hot | 144.44 | 131.64 | +9.7 % | 468.1 | 144.44 | 0.894 / 0.894 | 0.539 | 229.05, +21.4 % |
| sf_hot | 113.76 | 107.98 | +5.3 % | 345.0 | 113.76 | 0.880 / 0.880 | 0.488 | 134.24, +18.6 % |
| fs_cold | 96.32 | 94.60 | +1.8 % | 287.0 | 96.32 | 0.930 / 0.779 | 0.262 | 96.65, -7.4 % |

The spread from ss_cold to ff_hot is 144.44 / 78.59 = 1.84 (4.11 before),
against the 2.2 aimed at; the worst error against the hand formula is
+9.7 % at ff_hot (+21.4 % before). The extracted figures agree with the
schematic's of attempt 3b to 0.1 nA. The largest VCE is now Q2's, GP less
E2, at 0.93 V, within the kit's 1.6 V. At ss_cold M3 keeps 0.20 V across
it, about 0.11 V more than the 4 UT a weak-inversion PMOS needs: the
headroom F5 warns of, as before (0.22 V).

With the GP capacitor (cell cgp), the signoff run of a clean clone of
788f2d5 (same report path) gives the same currents to 0.01 nA at all five
corners on both ramps, and the same idd and VSD of M3; the largest VCE on the
1 us ramp is now the 10 ms ramp's (0.823, 0.762, 0.894, 0.880 and 0.779 V at
tt, ss_cold, ff_hot, sf_hot, fs_cold), since the capacitor takes away the
overshoot of the start. The cell grew to 15653 um2 (bias.area_um2 there), of
which cgp is 2822 um2; the sub-cells still stand in one row.

The cell's area grew from 3836 to 6827 um2 (signoff's figure bias.area_um2
in the same report): the rppd string alone is 1333 um2 (rhigh's was 275),
and the sub-cells still stand in one row.

With the start-up that compares currents and without the GP capacitor,
`signoff run -j 15 signoff/readout.toml` in the working tree at dd457bd
(same report path and logs), extracted:

| corner | iout_na | ipred_na | error | idd_na | iout_na, 10 ms ramp | vce_max_v (1 us / 10 ms) | VSD of M3, V |
|---|---|---|---|---|---|---|---|
| tt | 103.12 | 100.46 | +2.7 % | 310.3 | 103.12 | 0.823 / 0.823 | 0.359 |
| ss_cold | 78.24 | 77.62 | +0.8 % | 232.5 | 78.24 | 0.856 / 0.762 | 0.204 |
| ff_hot | 138.28 | 131.64 | +5.0 % | 502.4 | 138.28 | 0.897 / 0.897 | 0.542 |
| sf_hot | 112.45 | 107.98 | +4.1 % | 367.0 | 112.45 | 0.881 / 0.881 | 0.489 |
| fs_cold | 96.07 | 94.60 | +1.6 % | 285.8 | 96.07 | 0.779 / 0.779 | 0.263 |

The worst error against the hand formula fell from +9.7 to +5.0 % (ff_hot),
since MIP no longer draws from GP; the spread from ss_cold to ff_hot is
138.28 / 78.24 = 1.77. The cell is 7610 um2 (bias.area_um2), with the sense
npn QS in its own ring (npn1) beside su_n.

R_P was then 52 unit segments (W 0.5 um L 20 um). It is now 10 long
segments of 53.46 kohm each at tt, 27 C: the least even count nearest the
537.8 kohm that UT ln 8 / 100 nA asks, 534.6 kohm against the 535.4 of the
52 units (build/sizing.txt of `make cells` on the working tree of that
change, parent commit 0ea223a). A one-device .op of the kit's rppd
(benches/passives_op.sp) gives 53.460 kohm a segment, as the sizing's sum
does. Each kit rppd is an r3_cmc instance with a thermal node, and the
string now holds 11 lines (one of them the two dummies) where it held 53.
`signoff sim signoff/readout.toml bias --corner CORNER` on that tree, one
corner at a time, extracted:

| corner | iout_na | ipred_na | error | idd_na | vce_max_v | VSD of M3, V | iout_na against dd457bd |
|---|---|---|---|---|---|---|---|
| tt | 103.27 | 100.61 | +2.7 % | 310.7 | 0.823 | 0.359 | +0.15 % |
| ss_cold | 78.32 | 77.70 | +0.8 % | 232.8 | 0.857 | 0.204 | +0.11 % |
| ff_hot | 138.54 | 131.90 | +5.0 % | 503.1 | 0.897 | 0.542 | +0.19 % |
| sf_hot | 112.44 | 107.97 | +4.1 % | 366.9 | 0.881 | 0.489 | -0.01 % |
| fs_cold | 96.39 | 94.91 | +1.6 % | 286.8 | 0.779 | 0.263 | +0.34 % |

The cell's bounding box is now 24510 um2 (bias.area_um2 of
`signoff run signoff/readout.toml --only lock,drc,lvs,pex` on that tree):
rptat is 13.9 um wide and 108.9 um tall, and the sub-cells still stand in
one row, so the row is as tall as rptat.

## Budget that follows the bias current

The sizing prints, from its predicted current per corner (build/sizing.txt,
step budget of sizing/bias.tcl), the plan's section 3 budget for a
preamplifier tail mirrored from this cell. Inputs, each a given value in
sizing/bias.tcl: the VDDA preamplifier at 1.3 uA at tt; the bias cell's
three VDDD legs and the oscillator's legs (two, the plan's least, until the
oscillator's sizing gave its own six), each carrying I; the clock and
switch drivers at 0.1 uA at worst; the input pair at 0.5 uA a side at tt;
the detector's 100 kohm; two conducting switches 19 nV/rtHz; folding and
demodulation x1.13.

| prediction (build/sizing.txt) | at 6db96fa | at a42d13d, with the oscillator's six legs | with R_P in rhigh (the plan, section 3) |
|---|---|---|---|
| I at ff_hot over I at tt (`budget_i_ff_hot_over_tt`) | 1.31 | 1.31 | 2.11 |
| oscillator legs of I (`budget_osc_legs`) | 2 (the plan's least) | 6 (sizing/oscillator.tcl, `osc_legs`) | 2 |
| total supply current at ff_hot (`budget_idd_ff_hot_ua`) | 2.46 uA of 4 | 2.99 uA of 4 | 4.2 uA, fails |
| input pair's current a side at ss_cold (`budget_pair_id_ss_cold_ua`) | 0.386 uA | 0.386 uA | 0.32 uA |
| amplifier noise at ss_cold, pair and loads (`budget_vn_amp_ss_cold_nv`) | 44.6 nV/rtHz | 44.6 | 53 |
| total noise at ss_cold with detector (37.4 at -20 C), switches and folding (`budget_vn_total_ss_cold_nv`) | 69.2 of 80 nV/rtHz | 69.2 | 73 to 78 |

Both are predictions from the formula UT ln 8 / R_P; the drawn cell runs
above it at the hot corners (+9.7 % at ff_hot on the schematic, attempt 3b),
which would put the supply at about 3.3 uA with six oscillator legs; the
oscillator's logic adds its crowbar and switching current, which no
prediction counts yet (about 0.5 uA at ff_hot on a prototype deck). The amplifier noise at ss_cold
holds the mobility at its tt, 27 C value, so it errs high.

## Not done yet

- The start time is measured by probe decks only; no bench of the
  sign-off run prints it (the startup bench and its stretch row are not
  built).
- No mismatch run of the cell.
