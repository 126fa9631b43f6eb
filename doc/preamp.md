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

Input chopper (cell chopper): four NMOS switches, one nfet_unit finger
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
- MOS capacitors of 0.74 pF on each output: without them the CMFB loop had
  no phase margin (-28 to 8 degrees with the outputs' own capacitance);
  with them it has 45 to 63 degrees (study/cmfb_loop.py on the netlist of
  249182f, every corner at its own temperature). The demodulator's
  integrating capacitors will add to them.
