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

sizing/clock.tcl: the gap is t_d = C_M (VDD / 2) / I_s, with C_M = 0.4 Cox W L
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
drives at 94.1 kHz, is 0.06 uA, inside the budget's 0.1 uA for the clock
and switch drivers (sizing/bias.tcl).

## Figures

From the signoff run of a clean clone of 16a89f1 (`signoff run
signoff/readout.toml`, report build/signoff/readout/report.json, logs
build/signoff/readout/spec/clock/CORNER_temp_T/), bench clock on readout's
schematic: the trim code from the search at CLKOUT at 27 C, then the
measurement run at the row's temperature with TRIMEN = 0, 160 us, each
phase loaded by the stand-in gate load. nonoverlap_ns is the least gap over
every cycle after 3 us, both edges, at 10 % and 90 % of VDD on the four
drives (benches/clock_gaps.py); gap12 and gap21 the least of each edge;
gapdiff the mean 12 gap less the mean 21 gap; duty the time each NMOS drive
is above VDD / 2. The prediction is sizing/clock.tcl's (build/sizing.txt).
CPU is ngspice's analysis time of the whole run (search, check and
measurement), eight runs at a time on the machine's 8 cores.

| corner | T, C | code | fchop, kHz | nonoverlap, ns | predicted, ns | gap12 / gap21, ns | gapdiff, ns | duty 1 / 2, % | CPU, s |
|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 4 | 82.22 | 108.7 | 115.4 | 110.8 / 108.7 | +3.62 | 49.01 / 48.87 | 137 |
| tt | 27 | 4 | 92.06 | 95.1 | 98.0 | 95.1 / 95.9 | -1.82 | 49.01 / 48.90 | 141 |
| tt | 85 | 4 | 103.88 | 85.3 | 82.9 | 85.4 / 85.3 | -1.67 | 48.93 / 48.92 | 135 |
| ss_cold | -20 | 6 | 81.27 | 117.3 | 126.8 | 118.6 / 117.3 | -2.21 | 48.89 / 48.89 | 125 |
| ss_cold | 27 | 6 | 91.11 | 103.6 | 107.6 | 105.0 / 103.6 | +3.62 | 48.97 / 48.81 | 132 |
| ss_cold | 85 | 6 | 104.27 | 89.7 | 91.1 | 90.0 / 89.7 | +6.30 | 48.92 / 48.78 | 128 |
| ff_hot | -20 | 1 | 83.11 | 99.3 | 104.0 | 99.3 / 102.2 | +1.77 | 49.02 / 48.99 | 135 |
| ff_hot | 27 | 1 | 92.43 | 87.4 | 88.3 | 87.4 / 87.4 | +6.17 | 48.97 / 49.04 | 137 |
| ff_hot | 85 | 1 | 100.06 | 77.7 | 74.7 | 77.7 / 79.5 | -0.47 | 49.08 / 48.99 | 151 |
| sf_hot | -20, 27, 85 | (2) | stopped | | | | | | 99 to 105 |
| fs_cold | -20 | 3 | 84.49 | 96.1 | 104.0 | 96.1 / 96.1 | +1.00 | 49.00 / 49.07 | 155 |
| fs_cold | 27 | 3 | 94.21 | 82.9 | 88.3 | 83.7 / 82.9 | -4.96 | 49.19 / 48.88 | 171 |
| fs_cold | 85 | 3 | 104.98 | 75.8 | 74.7 | 76.7 / 75.8 | +1.42 | 49.08 / 48.95 | 170 |

- The least non-overlap is 75.8 ns (fs_cold, 85 C), against the
  specification's 50 ns and the sizing's 74.7 ns at the fastest point; the
  most is 117.3 ns (ss_cold, -20 C), 1.2 % of the half period.
- At tt, 27 C the bench reads 95.1 ns against the predicted 98.0 (-2.9 %);
  the post script fails the run past 30 % (the sizing's cross-check).
- At sf_hot the three runs share one search at 27 C, and ngspice stopped
  its second search run ("timestep too small" on the bias cell's Q1 at
  24.7 us), so the search held code 2 and signoff voided all three runs
  (tests/misses.md, clock bench numerics).
- The gaps are read from points the simulator chose: at the edge that starts
  a gap a drive swings rail to rail inside one step of 5 to 19 ns, and a
  probe of the tt, 27 C run with a 1 ns step read 100.3 ns where the deck
  reads 95.1, and gapdiff 0.03 ns where it reads 1.14 (tests/misses.md).
  So nonoverlap_ns errs low by some 5 %, on the safe side of its row, and
  gapdiff_ns, a stretch row for the offset budget, is not resolved below
  about 6 ns.
