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

Input chopper (cell chopper, doc/chopper.md): four NMOS switches, one nfet_unit finger
each (W 2 L 0.5 um). On phase 1 (drive P1) INP goes to G1 and INN to G2,
on phase 2 (P2) crossed. The drives come from the clock generator; each
NMOS drive carries two switch gates, and the stand-ins for the
demodulator's gates (schematic/readout.tcl) make up the rest of the load
the clock's drivers are sized for.

Preamplifier (cell preamp, on VDDA alone):

| part | devices | cell |
|---|---|---|
| pair M1 M2, A B B A | 8 fingers each, nfet_l2 (W 2 L 2 um) | pre_n1 |
| tail MT, reference MR, VBP leg MB1 | 20, 2 and 1 fingers of nfet_l2 | pre_n1 |
| cascodes M3 M4 (gates on VBP), each finger two nfet_l2 in series, A B B A | 8 a side | pre_n2 |
| CMFB pairs MC1 MC2 (PO1 against VBP), MC3 MC4 (PO2 against VBP), tails MCT1 MCT2 | 2, 2 and 1 fingers of nfet_l2 | pre_n2 |
| output capacitors MCO1 MCO2 (gates on PO1, PO2), A B B A | 12 fingers each of nfet_l2 | pre_n3 |
| loads M7 M8 on VBP, trims M9 M10 on CM, diodes MPB (VBP) and MCD (CM), each finger two pfet_long (W 0.5 L 10 um) in series | 6, 4, 1 and 1 | pre_p1, pre_p2 |

The bias cell's output current I (about 100 nA at tt, 27 C) enters the
diode MR. The tail MT mirrors it ten times, so each side of the pair
carries 5 I. MB1 and the CMFB tails each take half of I. The diode MPB sets
VBP, which biases the loads (3 I a side), the cascodes' gates and the
CMFB's reference. The CMFB compares each output with VBP; the reference
side's current returns through the diode MCD, whose gate CM drives the
trims. A rising output common mode takes current from the reference side,
so CM rises and the trims give less, which brings the outputs back down.
The outputs settle at 0.64 to 0.69 V over the corners.

The rows' devices are written once, in schematic/preamp_devices.tcl,
which the netlister (schematic/preamp.tcl) and the layout cells read.

Why these choices:

- An NMOS pair: the kit's lv PMOS has a white-noise factor of 1.69 over
  2 q I where the lv NMOS has 0.97, and a 1/f coefficient 3.5 times the
  NMOS's, so a PMOS pair needs 2.2 times the current for the same noise.
  The lv NMOS's low threshold lets the pair sit at V_CM = 0.4 V, where one
  unit finger switches in 1.1 to 2.2 kohm.
- Cascodes of two fingers in series: with one L 2 um finger a side, A0 at
  ff_hot and sf_hot, 85 C was 471 to 477, under 15 times the planned
  chopped gain; the series pair doubles the cascode's output resistance.
- Long series loads at a low gm: the loads' and trims' white noise is 76 %
  of the pair's power even so, because the output's headroom (about 0.5 V)
  keeps their overdrive near 0.3 V.
- The CMFB trims only a part of the load current, so that its node CM sees
  small gates; the fixed part is 3 of the 5 I a side, because the VBP leg's
  mirror runs up to 25 % high at 85 C (MR sits at 84 mV at ff_hot). With 4
  of 5 fixed the outputs went to VDDA at ss_cold in a .op probe.
- MOS capacitors of 0.74 pF on each output: in a scratch deck of this
  circuit (not kept) the CMFB loop had no phase margin with only the
  outputs' own capacitance (-28 to 8 degrees over the corners). With them
  it has 46 to 63 degrees (study/cmfb_loop.py on the netlist of d04410e,
  each corner at its own temperature: 51.5 at tt, 63.3 at ss_cold, 45.8 at
  ff_hot, 50.5 at sf_hot, 51.9 at fs_cold). The demodulator's integrating
  capacitors will add to them.

## Sizing

sizing/preamp.tcl sizes the preamplifier and predicts its figures at every
corner and temperature; sizing/chopper.tcl sizes the switches and V_CM
(doc/chopper.md). The figures below are build/sizing.txt of `tclsh
sizing/sizing.tcl build` at d04410e.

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
(0.8526 kf / (W L f) a device) under 10 % of its white power: 5.1 fingers
a side are needed, and 8 are drawn (a multiple of 4 for the A B B A rows).

The tail ratio of 10 is a given, not the noise's choice: 12 met the noise
aim at sf_hot but left the fixed loads' mirror outside the trims' range at
ss_cold (outputs at VDDA in a .op of the circuit). So noise gives.

Predictions (the weak-inversion model depends on the res corner and the
temperature only, so ss_cold and sf_hot share figures, as do ff_hot and
fs_cold):

| corner, temperature | bias current, nA | I(VDDA), uA | gm, uS | white, nV/rtHz | with folded 1/f | A0 | 15 G | CMFB margin, deg |
|---|---|---|---|---|---|---|---|---|
| tt, -20 C | 85.4 | 0.983 | 15.01 | 45.5 | 46.7 | 1336 | 669 | 49.4 |
| tt, 27 C | 100.6 | 1.157 | 14.90 | 49.7 | 50.7 | 1073 | 596 | 51.5 |
| tt, 85 C | 118.7 | 1.365 | 14.74 | 54.6 | 55.4 | 849 | 516 | 53.6 |
| ss_cold, -20 C | 77.7 | 0.894 | 13.65 | 47.7 | 48.9 | 1336 | 576 | 50.6 |
| ss_cold, 27 C | 91.5 | 1.052 | 13.55 | 52.1 | 53.1 | 1073 | 513 | 52.6 |
| ss_cold, 85 C | 108.0 | 1.242 | 13.40 | 57.2 | 58.0 | 849 | 445 | 54.7 |
| ff_hot, -20 C | 94.9 | 1.092 | 16.67 | 43.1 | 44.4 | 1336 | 794 | 48.2 |
| ff_hot, 27 C | 111.8 | 1.285 | 16.55 | 47.1 | 48.2 | 1073 | 707 | 50.3 |
| ff_hot, 85 C | 131.9 | 1.517 | 16.37 | 51.8 | 52.6 | 849 | 612 | 52.5 |
| sf_hot, -20 C | 77.7 | 0.894 | 13.65 | 47.7 | 48.8 | 1336 | 676 | 50.6 |
| sf_hot, 27 C | 91.5 | 1.052 | 13.55 | 52.1 | 53.1 | 1073 | 602 | 52.6 |
| sf_hot, 85 C | 108.0 | 1.242 | 13.40 | 57.2 | 58.0 | 849 | 522 | 54.7 |
| fs_cold, -20 C | 94.9 | 1.092 | 16.67 | 43.1 | 44.4 | 1336 | 654 | 48.2 |
| fs_cold, 27 C | 111.8 | 1.285 | 16.55 | 47.1 | 48.2 | 1073 | 583 | 50.3 |
| fs_cold, 85 C | 131.9 | 1.517 | 16.37 | 51.8 | 52.6 | 849 | 505 | 52.5 |

How each is formed:

- I(VDDA) = (10 + 1.5) I: the tail, the VBP leg and the two CMFB tails.
  With the tail open, 1.5 I is left, 0.20 uA at ff_hot, 85 C, under the
  0.4 uA that the fault tail_open_current needs (review R7).
- White noise: the pair's two devices, each sqrt(gamma 2 q I) n UT / I,
  with the loads' and trims' share of 76 % of the pair's power added. That
  share was read from a .noise summary of the circuit at sf_hot, 85 C
  (the pair 41.0, the whole 54.4 nV/rtHz).
- A0 = gm / (g_load + gds1 gds3 / gm3), with Early voltages fitted to a .op
  of the circuit at tt, 27 C. G, the demodulator's planned gain gm T /
  C_int, is 39.7 at tt, 27 C, so that its least over the corners at their
  own temperatures keeps 10 % over the chopped-gain row's 30 dB; it follows
  gm, the predicted clock and the MiM corner. A0 stays at least 1.39 times
  15 G at every point (worst ff_hot, 85 C).
- CMFB margin: two poles, the outputs (0.74 pF and 0.27 pF of drains and
  wells a side) and the node CM (the diode MCD's gm over the trims'
  gates, a gate fraction of 0.076 fitted to the loop-break run at tt, 27 C).
  At ff_hot, 85 C, where it was not fitted, it reads 52.5 degrees against
  the loop-break's 45.8 (test_sizing_preamp.py allows 10).

Worst points, as the sizing names them:

| figure | worst | where | aim |
|---|---|---|---|
| amplifier noise with folded 1/f | 58.0 nV/rtHz | ss_cold and sf_hot, 85 C | 50 at sf_hot |
| I(VDDA) | 1.52 uA | ff_hot, 85 C | |
| A0 over 15 G | 1.39 | ff_hot, 85 C | at least 1 |
| CMFB margin | 48.2 degrees | ff_hot and fs_cold, -20 C | |
| supply at ff_hot, 85 C: I(VDDA), the reference current on VDDD, the clock path measured by bench clock_supply on the extracted blocks (3.08 uA, CI of 46ad468) and 0.2 uA for the output stage | 4.93 uA | | 3.6 |

Noise and supply do not both hold. At sf_hot, 85 C the amplifier's noise
gives by 8.0 nV/rtHz over its 50 (the total with the detector's 44.5 and
the switches' 9.0 is 73.7 nV/rtHz, under the limit's 80). At ff_hot, 85 C
the supply gives by 1.33 uA over the 3.6 of the budget and by 0.93 uA over
the specification's 4.0. Most of that is the clock path, 1.88 uA over its
aim of 1.2; the preamplifier's own 1.52 uA is under its budget line of
2.2 uA (the plan, section 3).

Offset terms at tt, 27 C, 3 sigma: the pair's 2.93 mV and the loads' 0.19
mV, both chopped; their leak through the integrator, Vos G / (4 A0), 27 uV
input-referred; the input chopper's charge mismatch through the 100 kohm,
5.6 uV (doc/chopper.md).
