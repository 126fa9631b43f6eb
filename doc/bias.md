# Bias cell: the delta-VBE current source

The plan (architecture), section 1 item 4 (bias) and section 3 (F5, F6), and
the design review, R6; the second review of the plan, case 3.

## Circuit

| part | devices | cell |
|---|---|---|
| PMOS mirror: M3 (npn side, to X), M4 (diode, resistor side, GP), M5 (output IOUT) | sg13_lv_pmos, 2 fingers of W 2 um L 2 um each, common centroid 3 4 5 5 4 3 | pcore |
| NMOS pair: M1 (diode, on Q1), M2 (on R_P, drain GP, gate X) | sg13_lv_nmos, 2 fingers of W 2 um L 2 um each, common centroid 1 2 2 1 | ncore |
| R_P | 16 rhigh segments W 0.5 um L 10 um in series | rptat |
| Q1, Q2 (1 : 8), diode connected | npn13G2, one row, Q1 in the middle, one dummy at each end, each in its own p-tap ring | qarray, npn1 |
| start-up | MIP (weak PMOS W 0.5 L 10, source on GP, gate X) and MIN (gate X, source on the diode MD) sense X; MIN2 and MIP2 invert; MS (PMOS) pulls X up while EN2 is low | su_long, su_n, su_p |

The NMOS diode sits on the npn side and the PMOS diode on the resistor side:
with the diodes the other way round, ngspice's operating point also found a
state at some 5 uA where M4 runs in triode and X sits at VDDD, a second
solution of the loop. The start-up works at DC, through no capacitor: in the
stalled state X sits near 0.55 V even at ss_cold (VBE and VGS at pA), so the
first inverter trips only above one NMOS VGS plus one diode (MD), and a
second inverter drives MS fully off (EN2 at VDDD) once the core runs. MIP's
source on GP keeps its leakage inside the core's own branch in operation.
These choices were made on prototype decks run by hand, not kept.

## Figures

From `signoff run signoff/readout.toml` at commit 492fcad, on the extracted
netlists (report build/signoff/readout/report.json, run logs
build/signoff/readout/spec/bias*/CORNER/run.log). Bench bias: supplies ramped
0 to 1.2 V in 1 us; bias_slow: in 10 ms. ipred is the sizing's UT ln 8 / R_P
at the corner's sheet resistance and temperature (sizing/sizing.tcl).

| corner | iout_na | ipred_na | error | idd_na | iout_na after a 10 ms ramp | vce_max_v | VSD of M3 (headroom), V |
|---|---|---|---|---|---|---|---|
| tt | 108.66 | 102.80 | +5.7 % | 324.9 | 108.66 | 0.606 | 0.356 |
| ss_cold | 55.78 | 62.59 | -10.9 % | 166.2 | 55.78 | 0.678 | 0.220 |
| ff_hot | 229.05 | 188.72 | +21.4 % | 715.9 | 229.05 | 0.540 | 0.505 |
| sf_hot | 134.24 | 113.23 | +18.6 % | 406.2 | 134.24 | 0.536 | 0.476 |
| fs_cold | 96.65 | 104.32 | -7.4 % | 288.0 | 96.65 | 0.678 | 0.262 |

At ss_cold M3 keeps 0.22 V across it, about 0.12 V more than the 4 UT a
weak-inversion PMOS needs to saturate: the headroom F5 warns of. The error
against the hand formula grows at the hot corners, where the two mirror
sides sit at different drain voltages; with 0.5 um fingers it was 38 % at
ff_hot on the prototype, with 2 um fingers 21 %.

tests/test_bias_prediction.py holds the tt figure to the prediction within
25 % (ngspice on the netlisted schematic); tests/test_bias_post.py tests the
post script that prints ipred_na and ierr_pct.

## Not done yet

- The fault startup_removed is not added: removing the start-up leaves the
  cell off at ss_cold and fs_cold on both ramps, but running at tt, ff_hot
  and sf_hot (leakage starts it), so on the bias benches alone it would fail
  only the stretch current rows, which gate nothing. It waits for the clock
  bench, whose chop_frequency row it must fail (the plan, section 7); the
  pending row unbuilt:fault:startup_removed stands. The observation comes
  from the prototype decks above, run by hand.
- No mismatch run of the cell.
