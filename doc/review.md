# Review table

This table answers the design review of the plan: one row for each finding,
R1 to R10 of its first round, R11 to R15 of its review of the plan's
revision for the clock path and R16 to R20 of its review of the revision
for the demodulator and the bench budget. Each row gives the failing case in a line, the fix the plan takes,
and what covers it, meaning the test or run that would catch the case again.
Most parts are not built yet. Where nothing covers a finding, the row names
the part that will, by its key in the locked pending list.
That key stays on the list until the part is built. The numbers in the
second column are the design review's own hand figures. They were not
recomputed or re-simulated for this table. The cases of the second review
are in the project's document "Second review of the plan".

| id | failing case | fix in the plan | covered by |
|---|---|---|---|
| R1 | Loads and CMFB carry DC after the demodulator, so their mismatch (about 220 uV sigma for 1 x 9 um PMOS loads) and their 1/f noise are never chopped. | Every DC-carrying device of the signal path sits inside the chopper pair. The loads are chopped as well, or the demodulation comes after the loads. The sizing code carries the load term (the plan, section 1 item 4 and F2). | The preamplifier (doc/preamp.md) puts every device that carries DC, the pair, the cascodes, the loads and the CMFB, between the input chopper and its outputs PO1 PO2, where the demodulator will switch its output currents: the loads' and the pair's mismatch and 1/f are chopped. sizing/preamp.tcl carries the load term (0.19 mV at 3 sigma against the pair's 2.93) and the leak of both through the integrator (27 uV at tt, 27 C); tests/test_sizing_preamp.py checks them by hand. The demodulator itself is `unbuilt:block:demodulator`; the offset that results is `readout:spec:residual_offset*`. |
| R2 | One noise realisation over 100 Hz to 1 kHz scatters by about 12 % in density, so the noise row would pass or fail at random. | The bench records its injected sources and estimates the in-band transfer from them. The scatter between two realisations is stated and tested (the plan, section 2). | Not built yet: `unbuilt:study:noise_from_dotnoise` and `readout:spec:input_noise*`. |
| R3 | With the tail open, the gain difference is near zero with either sign. log10 of a negative value stops ngspice, so the run is void instead of failing. | The bench prints the signed linear gain. gain_db = -200 when the gain is not positive, and vos_uv = 1e6 when the offset has no positive gain (the plan, section 2). | Not built yet: `readout:spec:chopped_gain*`, `readout:spec:residual_offset*` and the fault `unbuilt:fault:tail_open_gain`. |
| R4 | Minimum input switches near mid-rail reach 197 kohm at ss, -20 C. Their noise lifts the total to about 97 nV/rtHz against 80. | V_CM and the switch size are sizing outputs. Two conducting switches add at most 20 kohm at the worst corner, and their noise is in the budget (the plan, section 1 item 4 and section 3). | The chopper's sizing (sizing/chopper.tcl) derives V_CM and the switch fingers and prints the pair's R_on and noise at every corner and temperature; tests/test_sizing_chopper.py checks it by hand and against kit .op runs. The bench chopper_ron holds the extracted cell to 11 kohm at every corner at -20, 27 and 85 C (row chopper_ron, doc/chopper.md). The switches' noise in the readout's total waits for `readout:spec:input_noise*`. |
| R5 | Trim steps of 1.45 aimed at 100 kHz settle near the edge of the window. A span that reaches 2.45 times R_TH trims a halved R_TH back in, so rhigh_halved is never caught. | The search aims at 94.1 kHz, adjacent codes differ by at most 1.2, and the span is 0.75 to 1.6 times R_TH. The sizing code asserts these bounds (the plan, section 3, F1). | The oscillator is built (doc/oscillator.md). sizing/oscillator.tcl searches the trim ladder's integer sections and asserts adjacent codes at most 1.2 apart and the span 0.6 to 1.5 of the nominal R_TH, the span R14 set in place of 0.75 to 1.6; tests/test_sizing_oscillator.py holds both bounds and stops the sizing at a tighter one. The clock bench's search aims at 94.1 kHz (osc_f_aim_khz). The fault rhigh_halved is a [[fault]]; in the signoff run at dd457bd signoff judged it caught (R11's row). |
| R6 | A bench that starts from a DC operating point at full supply may land in the conducting state, so a bias cell that never starts passes. | Every transient bench ramps the supplies from 0 without uic. The fault startup_removed must fail chop_frequency (the plan, sections 2 and 7). | The bias cell's start-up works at DC, through no capacitor: it compares MIP's current with the sense npn QS's copy of Q1's current (doc/bias.md). Its benches ramp VDDD from 0 without uic, in 1 us (bench bias) and in 10 ms (bench bias_slow), and it starts at all five corners on both; the clock bench ramps both supplies in 1 us without uic and the readout schematic meets chop_frequency and nonoverlap at every corner and temperature (doc/clock.md, signoff run at dd457bd). The GP capacitor that had started the core through its coupling is removed, and the fault startup_removed (tests/faults/startup_removed.patch) is a [[fault]] of chop_frequency: without the branch the clock stays dead at ten of the fifteen points, and signoff judged it caught (the CI run of bb46264, doc/clock.md). The 10 ms ramp of the whole clock (bench clock_slow) is built but not in the sign-off run: ngspice stopped its runs at every corner before the ramp's end (`readout:spec:chop_frequency*`). |
| R7 | VDDA also fed the bias cell, so with the tail open I(VDDA) stayed above 0.4 uA at four of five corners. | VDDA feeds the preamplifier alone, and its tail carries at least 4 times its reference leg (the plan, section 1 item 4). | VDDA feeds the preamplifier alone (schematic/readout.tcl): its tail of 10 bias currents, the VBP leg and the two CMFB tails of half a bias current each; the reference diode takes the bias cell's current from VDDD. With the tail open 1.5 bias currents are left on VDDA, 0.20 uA at ff_hot, 85 C (sizing/preamp.tcl, pre_iopen_*). Bench preamp_static prints I(VDDA) at every corner (doc/preamp.md); the row preamp_current and the fault tail_open_current wait for the supply bench and readout's layout (`readout:spec:preamp_current*`, `unbuilt:fault:tail_open_current`). |
| R8 | Any enclosing ring meets "inside a closed ring of the right tap". A missing inner ring inside an outer one is not flagged, and row-end dummies miss the columns of a 2-D array. | Rings are owned and labelled by tile.tcl. Each ringed cell has its own ring as the nearest enclosing one, with dummies on all open sides. Tests cover nested rings with the inner ring removed and with the outer one removed (the plan, section 6). | layout/tile/rings.tcl makes each ring a cell OWNER__ring labelled ring_OWNER, and layout/tile/fets.tcl and layout/tile/arrays.tcl each dummy a cell OWNER__dummy_*; layout/rules.py (`make check-layout`) holds every device to its own closed ring of the right tap as the nearest enclosing one, and every matched array to dummies on all sides. tests/test_rules.py: a 5 nm ring gap, nested rings with the inner and with the outer removed (both creation orders), wrong tap kind, missing end dummies, a 2-D array missing a column of dummies, two arrays in both orders. The signed-off cell input_stage nests pair_in's and tail's rings in its own; the fault guard_ring_removed deletes pair_in's nested ring and `make check-layout` says "guard ring" (signoff faults check). |
| R9 | The clock faults land before readout is in [library], so they have no passing item to turn failing. A netlist-only patch fails LVS rather than the row. | readout is listed from the oscillator step with layout = "", and its rows run on its schematic. Fault patches change sources that both the netlister and the layout read (the plan, sections 5 and 7). | readout is in [library] with `layout = ""` and a netlister (schematic/readout.tcl) holding the bias cell, the oscillator and the clock generator; chop_frequency, nonoverlap and npn_vce_clock run on its schematic (items ROW/schematic) and are met at every corner and temperature (doc/clock.md). The patches of the faults rhigh_halved (sizing/oscillator.tcl's params) and nonoverlap_shorted (schematic/clock_devices.tcl, the device tables of the clock generator's rows) change sources that both the netlister and the layout read, and each fault builds with `make -B cells`; both are [[fault]] entries, and in the signoff run at dd457bd (trtol 1) every run of both completed and signoff judged both caught (doc/clock.md). |
| R10 | 165 to 200 ms of simulated time of the extracted readout does not fit 60 minutes on 2 cores. | A 100 us tt run of the extracted block is timed first and the plan is made from it. Other cuts: cross-spectral noise on a few ms, a two-code trim search, one run a sample for gain and offset, `minutes` on every bench. Only record lengths are cut, each with a stated uncertainty (the plan, section 8). | Not built yet: the timing run needs `unbuilt:block:readout_layout` and `unbuilt:study:rc_extraction`. No bench exists yet to set `minutes`. |
| R11 | The sizing derives C from R_TH, so halving R_TH in the sizing code re-derives C and the frequency does not move; with a top code of 1.6 a halved R_TH still trims back to 113 kHz at tt, 27 C. | The patch halves the drawn and netlisted R_TH after C is sized; the span's top is 1.5 (the plan, F1). | tests/faults/rhigh_halved.patch halves every section of the ladder in sizing/oscillator.tcl after C is sized, so the params that the netlister (rth, readout) and the layout (rth) read both carry it; it is a [[fault]] with `make -B cells`. In the signoff run at dd457bd it put the clock at 136.5 to 172.6 kHz at ff_hot and at fs_cold, 27 and 85 C, and signoff judged it caught (doc/oscillator.md); at 788f2d5 ngspice had stopped two of its runs. The top of 1.5 is asserted (tests/test_sizing_oscillator.py). |
| R12 | ngspice's `reset` puts the temperature back to the deck's, so a search "at 27 C" after a reset runs at the row's temperature and the drift the row tests is never seen. | Codes by `alter` on the TRIM sources, the temperature set after any reset, every figure printed with the temperature read from a probe resistor; a test holds that the search ran at 27 C (the plan, section 2). | benches/clock.sp uses no reset: it reads the row's temperature from a probe resistor first, sets `option temp=27` for the search and the row's temperature for the measurement, applies codes with `alter`, and prints each run's temperature read back from the probe. benches/clock_post.py fails a run whose search was not at 27 C or whose measurement was not at the row's temperature; tests/test_clock_bench.py holds both on a stand-in and on the post script. |
| R13 | The demodulated offset leaves a ripple at fchop that the 100 kS/s column aliases into the band when fchop drifts through 99 to 101 kHz. | The output filter takes 60 dB or more off fchop, or a ripple loop removes it; the noise bench samples at 100 kS/s with fchop near 100 kHz (the plan, F8). | Not built yet: `unbuilt:block:demodulator` and `readout:spec:input_noise*`. |
| R14 | ss_cold needs 0.71 of R_TH at 27 C, below a span from 0.75; with 0.9 us of dead time and 2 % more capacitance it reads 69 kHz at -20 C. | Span 0.6 to 1.5 in steps of at most 1.2; C sized with the dead time and the node's parasitic capacitance included (the plan, F1). | sizing/oscillator.tcl: ladder 0.598 to 1.5 of the nominal, C sized from the half period less a hand dead time (0.76 us at tt) and 66 fF of node capacitance, and the predicted frequency at every corner and temperature with the searched code (build/sizing.txt); the clock bench's figures at ss_cold are in doc/oscillator.md. R14's case fails on the extracted blocks: the layout's wiring adds about 150 fF more on each timing node (pex of oscillator), and with the extracted bias cell, oscillator and clock generator the clock runs under 70 kHz at ss_cold, -20 C even at the last trim code (`readout:spec:chop_frequency*`). |
| R15 | Resistor loads cannot give 30 dB in weak inversion at 1.2 V: 31.6 n UT across each load. | Active loads with common-mode feedback, or two stages, sized in code and checked at ff_hot and ss_cold (the plan, F3). | Not built yet: `unbuilt:block:preamplifier` and `readout:spec:chopped_gain*`. |
| R16 | The integrating capacitor sits on the preamplifier's output, whose conductance leaks it, so Vos G / (4 A0) of the pair's offset is left (111 uV at 3 sigma with cascoded loads at G = 35.5); the hold and buffer add their own mismatch, unchopped. | A0 at least 15 G at every corner, a cascoded output or an active integrator; buffer devices of about 70 um2, or the output stage chopped (the plan, F2). | A0: the cascodes' two fingers in series and MiM output capacitors (a MOS capacitor's gate leak held A0 at 334 at ff_hot, 85 C). Bench preamp_static measures A0 at least 15 G at every corner and temperature, G the demodulator's planned gain from sizing/preamp.tcl (551 against 505 at fs_cold, 85 C, the least margin; doc/preamp.md, the run on the extracted cells at d486be0). The sizing prints A0 and 15 G at every point and names the least margin. The hold and buffer are `unbuilt:block:demodulator`; the offset they leave is `readout:spec:residual_offset*`. |
| R17 | The sizing's shot-noise formula reads the kit's lv PMOS low (fnto 1.85, 1/f corner near 45 kHz), so the total at sf_hot is about 92 nV/rtHz; more current breaks the supply, because the clock path's legs alone came to 1.36 uA at ff_hot. | The noise budget from the kit's .noise at every corner; the clock path's legs cut, not only its crowbar current (the plan, section 3, F10). | Clock path: bench clock_supply (benches/clock_supply.sp) prints each block's VDDD current at every corner and temperature (doc/clock.md, supply). The legs were not cut: three attempts to halve the oscillator's comparators and to draw its logic's NMOS at W 0.5 L 0.13 um made its latch sit halfway (doc/oscillator.md, supply), so the path draws 1.25 uA at tt, 27 C and 2.48 uA at ff_hot, 85 C on the schematic, over the plan's 0.7 and 1.2. sizing/bias.tcl predicts the path at every corner and temperature (legs of I, switched charge scaled by the kit's drive, the NMOS leakage) and names the worst point of the block, 4.38 uA at ff_hot, 85 C against the specification's 4; tests/test_sizing_budget.py holds the prediction within 15 % of the bench's fixture at tt, 27 C and ff_hot, 85 C. Noise: sizing/preamp.tcl takes gamma, n and the 1/f coefficient of the lv NMOS and PMOS from the kit's .noise (benches/noise_dev.sp, rerun by tests/test_sizing_preamp.py, which also holds the one-device formula within 10 % of .noise), chooses the NMOS pair (0.71 uA a device against 1.57 as PMOS), counts the 1/f folded from the odd harmonics of fchop and prints the noise at every corner and temperature, the worst named (58.0 nV/rtHz at sf_hot and ss_cold, 85 C). Bench preamp_static measures it by .noise at every corner: 52.8 nV/rtHz white at sf_hot, 85 C, over the aim of 50, and a 1/f corner of 5 to 7.6 kHz (doc/preamp.md). The transient noise bench is `unbuilt:study:noise_from_dotnoise`. |
| R18 | A transfer of some 30 ns leaves the hold a memory C_h / (C_int + C_h), so a fit on each period alone reads the white transfer low; sources between the choppers leak through the integrator unsigned; the reset and transfer kT/C is in no source. | The fit uses the present and three previous periods, signed and unsigned means, both kT/C terms injected, a residual over 5 % fails (the plan, section 2). | Not built yet: `unbuilt:study:noise_from_dotnoise` and `readout:spec:input_noise*`. |
| R19 | The CI table does not close at the assumed rate, and the rate itself was not measured; floating middle nodes of series stacks were held by trtol 1 at twice the CPU. | The rate is measured on the extracted readout before the signal benches' faults and samples enter CI; the table is recounted; floating nodes are designed out (the plan, section 8). | Floating nodes: each middle net of the logic's series stacks has a keeper in the other row (schematic/clock_devices.tcl, schematic/osc_devices.tcl), and the clock bench prints their worst excursion beyond the rails (stretch rows clock_stack_below_vss and clock_stack_above_vdd). The clock benches still run with the earlier option set (trtol 1, chgtol 1e-15, rshunt): at ngspice's default trtol and chgtol, with or without a 20 ns internal step or rshunt, runs stopped once a Newton iterate of a rejected step held NaN (doc/clock.md, numerics; tests/misses.md). Each clock transient ends once the edges it measures are in (ngspice's autostop). R_TH and R_P are drawn in long segments, 37 resistor lines in readout's netlist where there were 192 (tests/test_resistor_count.py). doc/clock.md gives the cost before and after. The rate on the extracted readout waits for `unbuilt:block:readout_layout` and `unbuilt:study:rc_extraction`. |
| R20 | The ripple row read the gain run at zero input, which that run does not have, so it always printed a failing value. | Ripple about each input level's mean over the settled periods of both levels (the plan, section 2). | Not built yet: the gain bench, `readout:spec:chopped_gain*`. |
