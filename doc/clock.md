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
drives at 94.1 kHz, is 0.06 uA, inside the budget's 0.1 uA for the clock
and switch drivers (sizing/bias.tcl).

## Figures

From the signoff run of a clean clone of 788f2d5 (`signoff run
signoff/readout.toml`, report build/signoff/readout/report.json, logs
build/signoff/readout/spec/clock/CORNER_temp_T/), bench clock on readout's
schematic: the trim code from the search at CLKOUT at 27 C, then the
measurement run at the row's temperature with TRIMEN = 0, 160 us, each
drive loaded by the stand-in gate load. nonoverlap_ns is the least gap over
every gap after 3 us, both edges, at 10 % and 90 % of VDD on the four
drives (benches/clock_gaps.py); gap12 and gap21 the least of each edge;
gapdiff the mean 12 gap less the mean 21 gap; duty the time each NMOS drive
is above VDD / 2. The prediction is sizing/clock.tcl's (build/sizing.txt).
CPU is ngspice's analysis time of the whole run (three search and check
runs of 60 us and the measurement), eight runs at a time on the machine's
8 cores. All 15 runs completed; the codes are the sizing's.

| corner | T, C | code | fchop, kHz | nonoverlap, ns | predicted, ns | gap12 / gap21, ns | gapdiff, ns | duty 1 / 2, % | vce_max, V | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 4 | 82.25 | 108.3 | 115.4 | 109.7 / 108.3 | -0.26 | 48.96 / 48.92 | 0.824 | 122 |
| tt | 27 | 4 | 92.06 | 92.6 | 98.0 | 92.6 / 94.5 | +4.38 | 48.92 / 48.99 | 0.824 | 123 |
| tt | 85 | 4 | 103.96 | 83.9 | 82.9 | 83.9 / 84.4 | -2.05 | 48.95 / 48.88 | 0.852 | 119 |
| ss_cold | -20 | 6 | 81.26 | 102.2 | 126.8 | 102.2 / 118.5 | -3.70 | 48.93 / 48.86 | 0.780 | 109 |
| ss_cold | 27 | 6 | 91.22 | 101.6 | 107.6 | 101.6 / 103.5 | +1.14 | 48.90 / 48.90 | 0.780 | 116 |
| ss_cold | 85 | 6 | 104.37 | 89.7 | 91.1 | 94.5 / 89.7 | +1.74 | 48.85 / 48.84 | 0.808 | 105 |
| ff_hot | -20 | 1 | 83.11 | 99.7 | 104.0 | 101.2 / 99.7 | +1.32 | 49.01 / 49.01 | 0.870 | 124 |
| ff_hot | 27 | 1 | 92.38 | 87.9 | 88.3 | 87.9 / 89.0 | -5.06 | 49.04 / 48.98 | 0.870 | 125 |
| ff_hot | 85 | 1 | 100.51 | 77.6 | 74.7 | 77.7 / 77.6 | +2.13 | 49.02 / 49.04 | 0.895 | 144 |
| sf_hot | -20 | 5 | 81.10 | 111.2 | 126.8 | 123.1 / 111.2 | -2.65 | 48.83 / 48.82 | 0.853 | 129 |
| sf_hot | 27 | 5 | 90.77 | 109.9 | 107.6 | 109.9 / 110.6 | -11.15 | 48.86 / 48.80 | 0.853 | 138 |
| sf_hot | 85 | 5 | 103.34 | 95.6 | 91.1 | 95.6 / 96.3 | -0.42 | 48.81 / 48.80 | 0.881 | 135 |
| fs_cold | -20 | 3 | 84.50 | 96.2 | 104.0 | 96.7 / 96.2 | +0.96 | 49.00 / 49.05 | 0.797 | 148 |
| fs_cold | 27 | 3 | 94.34 | 82.3 | 88.3 | 82.3 / 82.8 | -4.57 | 49.06 / 49.02 | 0.797 | 132 |
| fs_cold | 85 | 3 | 105.11 | 75.1 | 74.7 | 75.1 / 75.7 | -3.65 | 49.06 / 48.97 | 0.823 | 143 |

- The least non-overlap is 75.1 ns (fs_cold, 85 C), against the
  specification's 50 ns and the sizing's 74.7 ns at the fastest point; the
  most is 111.2 ns (sf_hot, -20 C), 0.9 % of that half period.
- At tt, 27 C the bench reads 92.6 ns against the predicted 98.0 (-5.5 %);
  the post script fails the run past 30 % (the sizing's cross-check at one
  point).
- The duty cycles sit at 48.8 to 49.1 % each: a period less the two gaps,
  split evenly; the two phases differ by 0.1 % at most.
- The 15 runs took 1915 s of CPU in all, 105 to 148 s each, against the 15
  CPU-minutes the oscillator's issue asked of the clock bench: the clock
  generator's edges more than double the points a period.
- The gaps are read from points the simulator chose: at the edge that starts
  a gap a drive swings rail to rail inside one step of 5 to 19 ns, and a
  probe of a tt, 27 C run with a 1 ns step read 100.3 ns where the deck
  read 95.1, and gapdiff 0.03 ns where it read 1.14 (tests/misses.md). So
  nonoverlap_ns errs low by some 5 %, on the safe side of its row, and
  gapdiff_ns, a stretch row for the offset budget, is not resolved below
  about 10 ns.

## The slow supply (second review, case 3)

Bench clock_slow (benches/clock_slow.sp, post script
benches/clock_slow_post.py) is the clock bench's search at 27 C followed by
one run in which both supplies and the trim bits ramp from 0 to 1.2 V in
10 ms, HOLD and TRIMEN at 0, at the corner's temperature; it prints
fchop_slow_khz after the ramp, 0 when fewer than 10 whole periods follow.
Its own row chop_frequency_slow (70 to 130 kHz at every corner) is written
but neither the bench nor the row is in the sign-off run, for their cost
and because no run of it has completed yet. Runs by hand with signoff sim on
readout's schematic (tt unless said):

| tree | what the run showed | CPU |
|---|---|---|
| 16a89f1 (before the oscillator's switches took the buffered phases) | completed; fchop_slow_khz = 0, no edge after 10 ms. A 1 ms ramp of the same netlist showed why: both capacitors charged with Q = QB = 0, the clock dead (doc/oscillator.md) | 1330 s |
| 788f2d5 | ngspice stopped the ramp run at 6.66 ms ("timestep too small", node CLKOUT) | 1010 s to the stop |
| 788f2d5 with startup_removed, ss_cold | no edge of phase 1 by 8.99 ms, when ngspice stopped the ramp run (the bias cell's Q1); its search runs also stopped | 984 s |
| 788f2d5 with startup_removed, tt | ngspice stopped the first search run at 16.8 us | |

A 1 ms ramp of the readout schematic at tt (run by hand, 788f2d5's
netlists) ran the clock from 0.49 ms on, 56 rising edges to 1.09 ms.
So the case is still open: `readout:spec:chop_frequency*` in
signoff/pending says so, and the fault startup_removed, which the 1 us ramp
cannot catch since the GP capacitor starts the core through its coupling
there (runs by hand at ss_cold, -20 C and ff_hot, 85 C: the clock ran
within 60 us without the start-up branch), stays `unbuilt:fault:startup_removed`.

## Faults

nonoverlap_shorted (tests/faults/nonoverlap_shorted.patch) feeds each
phase's buffers F1 and F2 from its own drive instead of the long inverter,
in the device tables that both the netlister and the layout read, so each
NOR is released a few gate delays after the other phase falls. In the
signoff run of a clean clone of 788f2d5 (faults check, logs
build/signoff/readout/faults/nonoverlap_shorted/run/spec/clock/), every run
that completed read nonoverlap_ns = 0 (the phases overlap): 12 of 15. Two
runs were stopped by ngspice (fs_cold 27 C and ss_cold -20 C, "timestep too
small"), and the tt, 27 C run failed in the post script's cross-check,
which was then a run failure; it is now the own row nonoverlap_vs_sizing.
With stopped runs signoff judges the item an error, not a catch: pending
`readout:faults:nonoverlap_shorted` (a row of the tool), and
tests/test_fault_catch.py stands in: the fault's netlist at tt, 27 C, code
4, reads under 50 ns where the design reads over it (4 passed, `python3 -m
pytest tests/test_fault_catch.py`, 144 s).

startup_removed is written but not listed: see the slow supply above.
