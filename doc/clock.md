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

From `signoff run -j 15 signoff/readout.toml` in the working tree at
dd457bd (report build/signoff/readout/report.json, logs
build/signoff/readout/spec/clock/CORNER_temp_T/run.log and post.log), bench
clock on readout's schematic: the trim code from the search at CLKOUT at
27 C, then the measurement run at the row's temperature with TRIMEN = 0,
170 us, each drive loaded by the stand-in gate load. nonoverlap_ns is the
least gap over every gap after 3 us, both edges, at 10 % and 90 % of VDD on
the four drives (benches/clock_gaps.py); gap12 and gap21 the least of each
edge; gapdiff the mean 12 gap less the mean 21 gap; duty the time each NMOS
drive is above VDD / 2. The prediction is sizing/clock.tcl's
(build/sizing.txt). The table is printed by `python3 study/clock_table.py
build/signoff/readout/spec/clock`; its last column is ngspice's analysis
time of the whole run, elapsed, with 15 clock runs and 5 runs of the slow
bench sharing the machine's 8 cores. In CPU a run takes some 165 to 220 s
(user time, `/usr/bin/time`, of five runs by hand with trtol 1: the design's
and the faults' netlists that had stopped with trtol 7), against 90 to 150
s with trtol 7. All 15 runs completed; the codes
are the sizing's; every search ran at 27 C and found its fit (search_ok = 1).

| corner | T, C | code | fchop, kHz | nonoverlap, ns | predicted, ns | gap12 / gap21, ns | gapdiff, ns | duty 1 / 2, % | vce_max, V | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 4 | 81.89 | 109.6 | 115.4 | 109.6 / 109.6 | +0.02 | 49.08 / 49.11 | 0.991 | 768 |
| tt | 27 | 4 | 91.61 | 100.6 | 98.0 | 100.6 / 100.6 | +0.02 | 49.06 / 49.08 | 0.948 | 759 |
| tt | 85 | 4 | 103.29 | 94.5 | 82.9 | 94.5 / 94.5 | +0.02 | 49.01 / 49.02 | 0.948 | 780 |
| ss_cold | -20 | 6 | 80.97 | 117.6 | 126.8 | 117.6 / 117.6 | -0.02 | 49.74 / 48.37 | 1.000 | 740 |
| ss_cold | 27 | 6 | 90.71 | 107.3 | 107.6 | 107.3 / 107.3 | +0.01 | 49.01 / 49.03 | 0.961 | 716 |
| ss_cold | 85 | 6 | 103.62 | 100.0 | 91.1 | 100.0 / 100.0 | -0.01 | 48.94 / 48.97 | 0.961 | 768 |
| ff_hot | -20 | 1 | 82.79 | 102.3 | 104.0 | 102.3 / 102.3 | +0.03 | 49.14 / 49.16 | 0.980 | 836 |
| ff_hot | 27 | 1 | 91.93 | 94.5 | 88.3 | 94.5 / 94.5 | -0.00 | 49.11 / 49.14 | 0.935 | 842 |
| ff_hot | 85 | 1 | 99.17 | 89.9 | 74.7 | 89.9 / 89.9 | +0.01 | 49.09 / 49.12 | 0.935 | 848 |
| sf_hot | -20 | 5 | 80.67 | 123.7 | 126.8 | 123.7 / 123.7 | +0.01 | 48.98 / 49.01 | 0.997 | 733 |
| sf_hot | 27 | 5 | 90.35 | 113.4 | 107.6 | 113.4 / 113.4 | +0.04 | 48.96 / 48.98 | 0.957 | 776 |
| sf_hot | 85 | 5 | 102.70 | 105.9 | 91.1 | 105.9 / 105.9 | +0.00 | 48.90 / 48.92 | 0.957 | 831 |
| fs_cold | -20 | 3 | 84.04 | 97.1 | 104.0 | 97.1 / 97.2 | -0.01 | 49.17 / 49.19 | 0.984 | 709 |
| fs_cold | 27 | 3 | 93.78 | 89.3 | 88.3 | 89.3 / 89.3 | -0.01 | 49.15 / 49.16 | 0.939 | 816 |
| fs_cold | 85 | 3 | 104.42 | 84.4 | 74.7 | 84.4 / 84.4 | -0.00 | 49.10 / 49.12 | 0.939 | 841 |

- The least non-overlap is 84.4 ns (fs_cold, 85 C), against the
  specification's 50 ns and the sizing's 74.7 ns at the fastest point; the
  most is 123.7 ns (sf_hot, -20 C), 2.0 % of that half period.
- Against the sizing's prediction the bench reads -7.2 to +20.2 % (the
  stretch row clock_nonoverlap_prediction), +2.6 % at tt, 27 C where the
  own row nonoverlap_vs_sizing holds it within 30 %. The prediction counts
  the long inverter's gates at a hand constant and the bias current at the
  sizing's formula; the hot corners read over it.
- The two gaps agree within 0.1 ns at every point (gapdiff 0.04 ns at
  most), and the duty cycles sit at 48.9 to 49.2 %, but at ss_cold, -20 C,
  where phase 1 reads 49.74 % and phase 2 48.37 %.
- fchop is 80.67 to 104.42 kHz, inside 70 to 130; the search chose the
  sizing's code at every corner. vce_max is 1.000 V at most (Q1, Q2 and the
  start-up's sense QS), within the kit's 1.6 V.
- trtol: until dd457bd the deck ran with ngspice's default trtol of 7. Then
  steps of 5 to 19 ns across the edges that start a gap read the gaps 5 %
  low and gapdiff to some 10 ns (the signoff run of 788f2d5: 75.1 to
  111.2 ns, gapdiff -11.2 to +6.3 ns), and the middle nodes of PMOS stacks
  came out at -2.5 V after such steps, with about one run in ten stopped
  later by ngspice (tests/misses.md). A probe with a 1 ns step at 5d9fb80
  had read 100.3 ns at tt, 27 C where that deck read 95.1; with trtol 1
  the two gaps of every cycle agree within 0.1 ns and every run completes,
  at about twice the CPU.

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

nonoverlap_shorted (tests/faults/nonoverlap_shorted.patch) feeds each
phase's buffers F1 and F2 from its own drive instead of the long inverter,
in the device tables that both the netlister and the layout read, so each
NOR is released a few gate delays after the other phase falls. Every run
read nonoverlap_ns of 0 to 1.06 ns against the row's 50: caught.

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
