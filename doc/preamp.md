# Input chopper and preamplifier

The detector's source S drives INP through its 100 kohm; INN sits on the
detector's DC reference. The input chopper swaps the two onto the
preamplifier's gates G1 and G2 on the clock's two phases, and the
preamplifier turns the chopped voltage into currents at its outputs PO1 and
PO2, which the demodulator (a later block) will switch into its
integrating capacitors. Every device that carries DC in the signal path
(the pair, the cascodes, the loads and the CMFB) sits between the input
chopper and the demodulator, so its offset and 1/f noise are chopped.

## Circuit

Input chopper (cell chopper, doc/chopper.md): four NMOS switches, one
nfet_unit finger each (W 2 L 0.5 um). On phase 1 (drive P1) INP goes to G1
and INN to G2, on phase 2 (P2) crossed. Each NMOS drive of the clock
generator carries two switch gates; the stand-ins for the demodulator's
gates (schematic/readout.tcl) make up the rest of the load the clock's
drivers are sized for.

Preamplifier (cell preamp, on VDDA alone):

| part | devices | cell |
|---|---|---|
| pair M1 M2, A B B A | 8 fingers each, nfet_l2 (W 2 L 2 um) | pre_n1 |
| tail MT, reference MR, VBP leg MB1 | 20, 2 and 1 fingers of nfet_l2 | pre_n1 |
| cascodes M3 M4 (gates on VBP), each finger two nfet_l2 in series, A B B A | 8 a side | pre_n2 |
| CMFB pairs MC1 MC2 (PO1 against VBP), MC3 MC4 (PO2 against VBP), tails MCT1 MCT2 | 2, 2 and 1 fingers of nfet_l2 | pre_n2 |
| loads M7 M8 on VBP, each finger two pfet_long (W 0.5 L 10 um) in series | 6 a side | pre_p1, pre_p2 |
| trims M9 M10 on CM, diodes MPB (VBP) and MCD (CM), the same series fingers | 4 a side, 1 and 1 | pre_p3, pre_p4 |
| output capacitors on PO1 and PO2, 20 cap_cmim units each (0.77 pF) with a ring of dummies | | pre_cap, twice |

The bias cell's output current I (about 100 nA at tt, 27 C) enters the
diode MR. The tail MT mirrors it ten times, so each side of the pair
carries 5 I. MB1 and the CMFB tails each take half of I. The diode MPB sets
VBP, which biases the loads (3 I a side), the cascodes' gates and the
CMFB's reference. The CMFB compares each output with VBP; the reference
side's current returns through the diode MCD, whose gate CM drives the
trims. A rising output common mode takes current from the reference side,
so CM rises and the trims give less, which brings the outputs back down.
The outputs settle at 0.58 to 0.74 V over the corners (bench
preamp_static at aaec86f).

The rows' devices are written once, in schematic/preamp_devices.tcl,
which the netlister (schematic/preamp.tcl) and the layout cells read.

Why these choices:

- An NMOS pair: the kit's lv PMOS has a white-noise factor of 1.69 over
  2 q I where the lv NMOS has 0.97, and a 1/f coefficient 3.5 times the
  NMOS's, so a PMOS pair needs 2.2 times the current for the same noise.
  The lv NMOS's low threshold lets the pair sit at V_CM = 0.4 V, where one
  unit finger switches in 1.1 to 2.2 kohm.
- Cascodes of two fingers in series: with one L 2 um finger a side, A0 at
  ff_hot and sf_hot, 85 C read 471 to 477 in a .ac of the schematic, under
  15 times the planned chopped gain. The series pair doubles the cascode's
  output resistance.
- Long series loads at a low gm. Even so, the loads' and trims' white
  noise is 76 % of the pair's power, because the output's headroom (about
  0.5 V) keeps their overdrive near 0.3 V.
- The CMFB trims only a part of the load current, so that its node CM sees
  small gates. The fixed part is 3 of the 5 I a side, because the VBP
  leg's mirror runs high at 85 C (MR sits at 84 mV at ff_hot). With 4 of 5
  fixed, the outputs went to VDDA at ss_cold in a .op of the circuit.
- MiM output capacitors: without them the CMFB loop had no phase margin
  (-28 to 8 degrees over the corners in a scratch deck of this circuit,
  not kept). The first layout used MOS capacitors (12 nfet_l2 gates a
  side), but their gates leak: 37 nS at ff, 85 C at the outputs' 0.65 V (a
  .op of the kit), which held A0 there at 334. With MiM the loop has 49.5
  to 71.5 degrees (study/cmfb_loop.py on the netlist of aaec86f, each
  corner at its own temperature: 58.8 at tt, 71.5 at ss_cold, 49.5 at
  ff_hot, 55.9 at sf_hot, 60.8 at fs_cold). The demodulator's integrating
  capacitors will add to them.

## Sizing

sizing/preamp.tcl sizes the preamplifier and predicts its figures at every
corner and temperature; sizing/chopper.tcl sizes the switches and V_CM
(doc/chopper.md). The figures below are build/sizing.txt of `tclsh
sizing/sizing.tcl build` at aaec86f.

The pair's type comes from the kit's .noise of one device of eight
nfet_l2 or pfet_l2 fingers at 0.545 uA, sf, 85 C (benches/noise_dev.sp):

| type | white noise over 2 q I | slope factor n | 1/f, V2 um2 (S f W L at 1 kHz) |
|---|---|---|---|
| lv NMOS | 0.966 | 1.305 | 1.77e-10 |
| lv PMOS | 1.69 | 1.47 | 6.21e-10 |

The one-device formula sqrt(gamma 2 q I) n UT / I agrees with the kit's
.noise at 1 MHz within 10 % (tests/test_sizing_preamp.py). For the pair's
share of the aim (50 nV/rtHz over sqrt(1.76)) at sf_hot, 85 C a device
needs 0.71 uA as NMOS and 1.57 uA as PMOS, so the pair is NMOS. Its area
keeps the 1/f noise folded from the odd harmonics of the slowest clock
(0.8526 kf / (W L f) a device) under 10 % of its white power. That needs
5.1 fingers a side, and 8 are drawn (a multiple of 4 for the A B B A rows).

The tail ratio of 10 is a given, not the noise's choice. A ratio of 12 met
the noise aim at sf_hot, but it left the fixed loads' mirror outside the
trims' range at ss_cold (outputs at VDDA in a .op of the circuit).

Predictions. The weak-inversion model depends on the res corner and the
temperature only, so ss_cold and sf_hot share figures, as do ff_hot and
fs_cold.

| corner, temperature | bias current, nA | I(VDDA), uA | gm, uS | white, nV/rtHz | with folded 1/f | A0 | 15 G | CMFB margin, deg |
|---|---|---|---|---|---|---|---|---|
| tt, -20 C | 85.4 | 0.983 | 15.01 | 45.5 | 46.7 | 1336 | 669 | 57.2 |
| tt, 27 C | 100.6 | 1.157 | 14.90 | 49.7 | 50.7 | 1073 | 596 | 59.1 |
| tt, 85 C | 118.7 | 1.365 | 14.74 | 54.6 | 55.4 | 849 | 516 | 61.0 |
| ss_cold, -20 C | 77.7 | 0.894 | 13.65 | 47.7 | 48.9 | 1336 | 576 | 59.7 |
| ss_cold, 27 C | 91.5 | 1.052 | 13.55 | 52.1 | 53.1 | 1073 | 513 | 61.5 |
| ss_cold, 85 C | 108.0 | 1.242 | 13.40 | 57.2 | 58.0 | 849 | 445 | 63.2 |
| ff_hot, -20 C | 94.9 | 1.092 | 16.67 | 43.1 | 44.4 | 1336 | 794 | 54.3 |
| ff_hot, 27 C | 111.8 | 1.285 | 16.55 | 47.1 | 48.2 | 1073 | 707 | 56.3 |
| ff_hot, 85 C | 131.9 | 1.517 | 16.37 | 51.8 | 52.6 | 849 | 612 | 58.4 |
| sf_hot, -20 C | 77.7 | 0.894 | 13.65 | 47.7 | 48.8 | 1336 | 676 | 56.6 |
| sf_hot, 27 C | 91.5 | 1.052 | 13.55 | 52.1 | 53.1 | 1073 | 602 | 58.5 |
| sf_hot, 85 C | 108.0 | 1.242 | 13.40 | 57.2 | 58.0 | 849 | 522 | 60.4 |
| fs_cold, -20 C | 94.9 | 1.092 | 16.67 | 43.1 | 44.4 | 1336 | 654 | 57.5 |
| fs_cold, 27 C | 111.8 | 1.285 | 16.55 | 47.1 | 48.2 | 1073 | 583 | 59.4 |
| fs_cold, 85 C | 131.9 | 1.517 | 16.37 | 51.8 | 52.6 | 849 | 505 | 61.3 |

How each is formed:

- I(VDDA) = (10 + 1.5) I: the tail, the VBP leg and the two CMFB tails.
  With the tail open, 1.5 I is left, 0.20 uA at ff_hot, 85 C. That is under
  the 0.4 uA that the fault tail_open_current needs (review R7).
- White noise: the pair's two devices, each sqrt(gamma 2 q I) n UT / I,
  with the loads' and trims' share of 76 % of the pair's power added. That
  share was read from a .noise summary of the circuit at sf_hot, 85 C
  (the pair 41.0, the whole 54.4 nV/rtHz).
- A0 = gm / (g_load + gds1 gds3 / gm3), with Early voltages fitted to a .op
  of the circuit at tt, 27 C. G, the demodulator's planned gain gm T /
  C_int, is 39.7 at tt, 27 C. It is planned so that its least over the
  corners, each at its own temperature, keeps 10 % over the chopped-gain
  row's 30 dB, and it follows gm, the predicted clock and the MiM corner.
- CMFB margin: two poles, the outputs (the MiM and 0.52 pF a side of
  drains, wells and gates) and the node CM (the diode MCD's gm over the
  trims' gates, a gate fraction of 0.073), both fitted to the loop break
  at tt, 27 C. At ff_hot, 85 C, where it was not fitted, the model reads
  58.4 degrees against the loop break's 49.5 (tests/test_sizing_preamp.py
  allows 10); at ss_cold, -20 C it reads 59.7 against 71.5.

Worst points, as the sizing names them:

| figure | worst | where | aim |
|---|---|---|---|
| amplifier noise with folded 1/f | 58.0 nV/rtHz | ss_cold and sf_hot, 85 C | 50 at sf_hot |
| I(VDDA) | 1.52 uA | ff_hot, 85 C | |
| A0 over 15 G | 1.39 | ff_hot, 85 C | at least 1 |
| CMFB margin | 54.3 degrees | ff_hot, -20 C | |
| supply at ff_hot, 85 C: I(VDDA), the reference current on VDDD, the clock path measured by bench clock_supply on the extracted blocks (3.08 uA, CI of 46ad468) and 0.2 uA for the output stage | 4.93 uA | | 3.6 |

Offset terms at tt, 27 C, 3 sigma: the pair's 2.93 mV and the loads' 0.19
mV, both chopped; their leak through the integrator, Vos G / (4 A0), 27 uV
input-referred; the input chopper's charge mismatch through the 100 kohm,
5.6 uV (doc/chopper.md).

## Static bench (HOLD = 1)

Bench preamp_static (benches/preamp_static.sp, post script
benches/preamp_static_post.py) runs the bias cell, the input chopper and
the preamplifier as readout wires them, with readout's instance names and
the chopper's drives where HOLD = 1 leaves them (P1 at VDD, P2 at 0), so
the chopper passes straight. The detector's 100 kohm is on INP, INN on its
reference, both at V_CM. An operating point of the whole readout failed at
several corners (the deck says which), so the clock path is left out. The
deck reads nets and its own elements only, so it runs on the extracted
cells, as the sign-off run does.

It prints I(VDDA), the reference current (through a source of the deck),
A0 as the .ac gain at 10 uHz, the differential output resistance (an AC
test current between the outputs), the pair's gm as 2 A0 / R_out, and from
.noise the amplifier's input-referred density at 100 Hz, 1 kHz and 100 kHz,
its rms over 100 Hz to 1 kHz, and the white level W and 1/f coefficient K
of a least-squares fit of W + K/f over 100 Hz to 100 kHz
(benches/noise_fit.py). The detector's share is taken out by its own .noise
contribution and checked against 4kTR at the probe's temperature. The
switches' share is 4kT of the sizing's on-resistance of the conducting
pair, since the extracted switches cannot be named.

The later transient noise bench sizes its trnoise sources from these
figures. The post script writes them, in SI units, to static_noise.txt
beside the run's log. The noise bench can rerun this bench's .noise lines
and call the same fit in its own run, since signoff does not order benches.

`signoff sim signoff/readout.toml preamp_static` on the extracted cells at
d486be0 (in brackets the error against the sizing; the white level leaves
out the switches, as the sizing's does):

| corner, temperature | I(VDDA), uA | gm, uS | A0 | 15 G | white, nV/rtHz | 1/f corner, kHz | CPU, s |
|---|---|---|---|---|---|---|---|
| tt, -20 C | 1.020 (+3.8 %) | 14.56 (-3.0 %) | 1377 | 669 | 43.9 (-3.5 %) | 5.64 | 3.4 |
| tt, 27 C | 1.290 (+11.5 %) | 15.45 (+3.7 %) | 1088 | 596 | 46.6 (-6.2 %) | 6.13 | 4.0 |
| tt, 85 C | 1.671 (+22.4 %) | 16.47 (+11.7 %) | 778 | 516 | 49.6 (-9.1 %) | 6.73 | 3.4 |
| ss_cold, -20 C | 0.847 (-5.2 %) | 12.19 (-10.7 %) | 1471 | 576 | 48.3 (+1.3 %) | 5.23 | 28.6 |
| ss_cold, 27 C | 1.078 (+2.5 %) | 13.03 (-3.9 %) | 1141 | 513 | 51.1 (-1.9 %) | 5.67 | 3.1 |
| ss_cold, 85 C | 1.397 (+12.5 %) | 13.75 (+2.6 %) | 681 | 445 | 54.9 (-4.1 %) | 6.10 | 2.8 |
| ff_hot, -20 C | 1.228 (+12.5 %) | 17.44 (+4.6 %) | 1301 | 794 | 39.8 (-7.8 %) | 6.11 | 2.5 |
| ff_hot, 27 C | 1.541 (+19.9 %) | 18.36 (+10.9 %) | 1038 | 707 | 42.4 (-10.0 %) | 6.62 | 3.0 |
| ff_hot, 85 C | 2.064 (+36.0 %) | 20.14 (+23.0 %) | 775 | 612 | 44.4 (-14.2 %) | 7.59 | 2.4 |
| sf_hot, -20 C | 0.902 (+0.9 %) | 12.89 (-5.6 %) | 1345 | 676 | 46.8 (-1.7 %) | 4.98 | 4.2 |
| sf_hot, 27 C | 1.144 (+8.7 %) | 13.75 (+1.5 %) | 1071 | 602 | 49.7 (-4.6 %) | 5.42 | 2.4 |
| sf_hot, 85 C | 1.482 (+19.4 %) | 14.72 (+9.8 %) | 800 | 522 | 52.8 (-7.8 %) | 5.96 | 3.3 |
| fs_cold, -20 C | 1.163 (+6.5 %) | 16.57 (-0.6 %) | 1406 | 654 | 40.9 (-5.2 %) | 6.43 | 4.4 |
| fs_cold, 27 C | 1.464 (+13.9 %) | 17.48 (+5.6 %) | 1090 | 583 | 43.5 (-7.7 %) | 6.97 | 4.1 |
| fs_cold, 85 C | 1.909 (+25.8 %) | 18.21 (+11.2 %) | 551 | 505 | 47.2 (-8.9 %) | 7.45 | 4.4 |

- At tt, 27 C the sizing's gm, current and white noise agree with the
  bench within 15 % (3.7, 11.5 and -6.2 %). Three binding rows hold them
  there (preamp_gm_vs_sizing, preamp_idda_vs_sizing and
  preamp_white_vs_sizing).
- A0 is at least 15 G at every point. The least margin is at fs_cold,
  85 C: 551 against 505.
- The sizing reads I(VDDA) up to 36 % low at the hot and fast points,
  mostly because its mirrors run high there. I(VDDA) over the reference
  current is 12.4 at tt, 27 C and 14.8 at ff_hot, 85 C, against the
  drawn 11.5: MR's drain is its gate, 0.08 to 0.24 V over the corners in a
  .op of the circuit, while the tail and the legs sit higher, and the L 2
  um fingers' output conductance is high in weak inversion. The reference
  current itself reads 3.6 to 6 % over the bias sizing's prediction (104.2
  nA at tt, 27 C against 100.6; 139.8 at ff_hot, 85 C against 131.9).
- The 1/f corner is 5.0 to 7.6 kHz, so the folded 1/f adds 4 to 6 % to the
  white power at 100 kHz.
- On the schematics (`--schematic`, the same commit) ngspice found no
  operating point at sf_hot, 27 C and ss_cold, 85 C; the other 13 points
  agree with the extracted ones within a few per cent. The sign-off run
  uses the extracted cells.

## Noise and supply against their aims

Noise and supply do not both hold, and both give:

- Noise, at sf_hot, 85 C: the amplifier's white level is 52.8 nV/rtHz on
  the bench (the sizing says 57.2, 58.0 with its fold). That is 2.8 over the
  aim of 50. With the detector's 44.5 and the switches' 9.0 (sizing), the
  total is 69.6 nV/rtHz before the folded 1/f and about 70.6 with it. The
  limit is 80.
- Supply, at ff_hot, 85 C: I(VDDA) is 2.06 uA on the bench, and the
  reference takes 0.14 uA from VDDD. With the clock path's 3.08 uA and 0.2
  uA kept for the output stage, that makes 5.48 uA: 1.88 uA over the
  budget's 3.6 and 1.48 over the specification's 4.0. The sizing, which
  reads the preamplifier low there, says 4.93. The clock path is 1.88 uA
  over its own aim of 1.2 uA (doc/clock.md). The preamplifier's 2.06 uA is
  within its budget line of 2.2 uA (the plan, section 3).

So noise gives a little at sf_hot, and supply gives by about 1.5 uA at
ff_hot, mostly in the clock path. No limit moves. The supply row waits for
the supply bench (`readout:spec:supply_current*`).
