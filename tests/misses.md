# Listed misses

Test cases that fail and stay in, and weaknesses found by probes or by
reasoning that no test catches yet. CI prints this list; a miss here does not
fail CI.

| test or case | what fails | since |
|---|---|---|
| layout/rules.py, dummy rule | a unit's members are split into arrays wherever a gap leaves room for one more unit. A 2-D array whose every row (or column) is spread from the next by a routing channel at least one unit wide, each row with its end dummies, is judged as separate rows and passes without dummy rows along its long sides. The check cannot tell it from separate arrays, which must pass (case same_unit_rows_ok), so no failing case is written; a channel-split grid whose part below the channel has its own dummy row is flagged (case channel_grid_no_top_row) | rppd leaf and split of arrays |
| tests/test_rules.py::test_row_wrapped_in_a_child_cell_needs_dummies (case wrapped_row_no_dummies) | layout/rules.py checks dummies only for device leaves placed straight in a cell: a matched row wrapped in a child cell (two or more device leaves in one child) passes without end dummies. su_long relies on this on purpose for MIP's two series fingers (one device split in length, not a matched pair; layout/cells/su_long.tcl says so), so the check cannot tell that from a wrapped matched pair | bias cell with less spread |
| bias cell start-up time (probe decks of the bias cell's schematic, doc/bias.md) | the start-up that compares currents (MIP against the sense npn QS) starts the cell within 1.5 us of a 1 us ramp at every corner and temperature in the probe decks, but no bench of the sign-off run measures the start time (the startup bench and its stretch row startup_time are not built), so a slower start would pass unseen as long as the clock bench's search runs still see two periods by 60 us | bias start-up that compares currents |
| oscillator's phase-1 latch (found by probes of the clock bench's prototype runs) | the NOR latch can power up halfway (Q and QB near 0.43 V) for 16 to 22 us at tt before the comparators are biased, and one ff_hot, 85 C prototype run at code 4 showed one 22.5 us cycle among 7.14 us ones, which a 10-period mean would hide. A 1 ms supply ramp run by hand at tt showed both failures the switches then allowed: both capacitors charged with Q = QB = 0, and a latch left halfway holding both capacitors at VSS, each a dead clock; the steering and reset switches now take the buffered phases PH1 and PH1B, after which the same ramp ran (56 rising edges from 0.49 ms to 1.09 ms). The halfway latch itself can still occur; no bench measures each period yet (the clock bench's non-overlap sees every gap, not every period). In make signoff of the clock path's rework (parent 0ea223a) the run at ff_hot, -20 C held four runt half periods in 15 periods (fchop 93.3 kHz, duty 52.9 / 45.4 %), which passed every row. The three attempts to halve the comparators' currents (doc/oscillator.md, supply) made the halfway latch common | oscillator and clock bench |
| clock benches, numerics (signoff sim of the clock bench on readout's schematic at every corner and temperature, the design and the three clock faults, with several option sets, 2026-12-21; doc/clock.md, numerics) | ngspice stops some runs with "timestep too small": a Newton iterate of a rejected step holds NaN ("node clkout is nan" under set ngdebug), and each retry starts from it (as we read ngspice's source). With default trtol and chgtol 11 of 60 runs stopped (the design none of its 15); with a 20 ns internal step 3 of 25; with the npn13G2 replaced by a level-1 npn, the rhigh and rppd segments by plain resistors, 200 fF on E1 and E2, or no dummies, still 5 to 19 of 26 to 51. The probe study/osdi_nan.c shows where the NaN comes from in one stopped run: a 50 ns step crossing a flip of the logic's regenerative loops gives Newton iterates of hundreds to thousands of volts on their nodes, and the kit's PSP103, given a gate of 1.9e12 V, returns NaN (tests/test_osdi_nan.py shows the NaN on one NMOS); the kit's PSP103 Verilog-A has no $limit, so nothing bounds those iterates. So the clock benches keep the earlier option set (trtol 1, chgtol 1e-15, rshunt 1e12, reltol 2e-3, abstol 1e-11), which stopped 1 of 60 in the CI of a42e8e5; the issue's aim of default tolerances is not met. No test catches a stop: the stand-in's B sources give ngspice no such iterate. With the chopper and the preamplifier in readout the NaN met the fault nonoverlap_shorted at ss_cold, -20 C (time 121.1 us, node clkout) in a CI run of d04410e, so signoff judged that fault not caught. The clock benches then took the detector's 100 kohm on INP and the sizing's V_CM (0.4 V) on both pins, where they had held both pins at 0.6 V; that run completed by hand, and a batch of the design and the three clock faults (study/clock_stops.sh at edf7342) stopped 0 of 60. With the MiM output capacitors in place, the CI run of 0250b97 stopped 3 of nonoverlap_shorted's 15 runs on node INP, a node of a few fF behind the detector's 100 kohm; 1 pF on INP for the detector's capacitance let the same three runs complete by hand, and no batch of all 60 runs was made with it. Any change of the netlist moves the trajectories, so the stop can come back | clock path's cost |
| clock generator's long inverters (a probe: the tt, -20 C run of dbf0fe0's schematic, every node saved, trtol 1) | when NS1 or NS2 clears M1 or M2 at once, the long inverter's output E1 or E2 dips to -0.93 V below VSS: the W 0.5 L 10 um devices' gate-to-drain capacitance couples M's 1.2 V step into a node that only the buffers F1 F2's gates load, and the long NMOS's drain junction is forward biased for a moment. No test catches it; the non-overlap the bench measures includes its effect on the timing | clock generator |
| tests/test_rules.py::test_outer_ring_of_a_cell_without_devices_is_required (case stage_outer_removed) | layout/rules.py holds each device to its own ring as the nearest enclosing one, so a cell whose devices all sit in ringed children (input_stage: pair_in and tail) needs no ring of its own by the check, and removing its ring (input_stage__ring) is not flagged. A random removal draw at the review of 0ea223a (seed 20261220, 30 draws on the built GDS) removed it twice unflagged. The check would need to learn from the GDS which cells carry a ring of their own (a marker in the ringed cell itself) | long resistor leaves (issue of the clock path's cost) |
| tests/test_resistor_count.py (a count of the schematic netlists) | the counter reads the netlister's SPICE, where a string's end dummies are one line with m=2; in the extracted bias and oscillator netlists each dummy is an instance of its own, so readout's extracted count is 39 against the 40 the test holds the schematic to. No test counts the extracted netlists | long resistor leaves |
| the bias cell's area (signoff's bias.area_um2) | R_P in ten long rppd segments is a cell 109 um tall, and the bias top places its sub-cells in one row, so the bias cell's box grew from 7,610 to 24,510 um2 (signoff run --only lock,drc,lvs,pex of the long-segment tree). Nothing holds a sub-block's area; readout's stretch row area (30,000 um2) will, once readout is laid out | long resistor leaves |
| bench clock_supply on the extracted blocks (make signoff, study/supply_table.py) | at the sizing's trim code the extracted oscillator runs 20 to 25 % slower than the schematic (68.9 against 91.6 kHz at tt, 27 C), under 70 kHz at 8 of 15 points, where the bench prints its failing 1000 uA a block; the sizing leaves out the layout's wiring (about 1.5 pF in the oscillator, pex), and readout's rows still run on its schematic, so no row fails on it yet (design review R14) | clock path's supply bench |
| tests/test_sizing_budget.py::test_model_against_the_bench (schematic fixtures) | the budget's switched charge is fitted to the schematic bench at tt, 27 C, so that point agrees by construction; ff_hot, 85 C is the check (under 1 %). The extracted path draws 1.62 uA at tt, 27 C (1.25 on the schematic) and is not modelled | clock path's supply bench |
| fault nonoverlap_shorted, its earlier form (CI of a42e8e5, `.ci/run` on a clean clone) | the buffers F1 and F2 fed from their phase's drive left E1 and E2 on the long inverters' drains alone; 14 of its 15 runs completed, and at fs_cold, -20 C ngspice stopped the measurement transient at 45.6 us ("timestep too small", node clkout, a NaN as in the row on the clock benches' numerics), so signoff judged the fault not caught and the run ended SIGNOFF FAIL. The patch now unstarves the starved inverters instead (PS1 and PS2 from VDDD), and its 15 runs completed, nonoverlap 0 to 11.2 ns (signoff sim on a patched clone of 2c4e59c's tree); the stop itself can still meet any run | clock bench, clock generator |
| bench clock_supply, the bias cell's output leg (found by reading) | the bench leaves the bias cell's output IB open, as readout did before the preamplifier; readout now loads it with the preamplifier's reference MR, about 0.1 uA more from VDDD. The sizing adds it to the supply at ff_hot, 85 C (sizing/preamp.tcl); the bench's per-block sum no longer equals readout's I(VDDD) | input chopper and preamplifier |
| tests/test_tile_split.py (its own report) | the test rebuilds every cell with a frozen copy of the tiling procedures (tests/fixtures/tile_monolithic.tcl) and also compares the procedures' text, so any deliberate change of a tiling procedure fails it; there is no list of deliberate changes as test_split.py has. It also compares flattened shapes and labels only, not cell names, so the ring and dummy cell names that layout/rules.py reads are covered by that check alone | tile.tcl split by concern |
| sizing/preamp.tcl against bench preamp_static (doc/preamp.md, run at aaec86f) | the sizing's weak-inversion model has no process term and takes the bias current as the bias bench gives it into 0.6 V, so it reads I(VDDA) up to 36 % low and gm up to 28 % low at ff_hot and fs_cold, 85 C, where the mirrors run high (14.8 bias currents on VDDA against the drawn 11.5); only tt, 27 C is held (within 15 %). Its CMFB margin model is 12 degrees off the loop break at ss_cold, -20 C | input chopper and preamplifier |
| bench preamp_static (its deck) | the bench runs the bias cell, the input chopper and the preamplifier with the chopper's drives held, not readout whole, because ngspice found no operating point of the whole readout at several corners (at tt, 27 C without node sets; at ss_cold, -20 C and sf_hot, 27 C with them), so HOLD itself is not exercised here (test_clock_hold does it at tt only); its operating point is ngspice's transient op from a 1 us ramp, and at ss_cold the outputs' difference has not fully settled by 60 us (about 0.2 mV) | input chopper and preamplifier |
| sizing/chopper.tcl, the offset term and layout/cells/chopper.tcl (their author's report) | the chopper's charge-injection offset is a hand formula only (the whole channel charge, overlap feedthrough left out; no transient with mismatch checks it); the pair's VGS behind V_CM is taken from a diode-connected .op; the chopper cell's own bus-list proc (chopper_nets) refuses a switch on VSS or a net that is not a port, and no test drives those refusals | input chopper and preamplifier |
| bench preamp_static on the schematics (`signoff sim ... preamp_static --schematic` at d486be0) | with the operating point it now takes (Newton, gmin and source stepping, then a transient op without a supply ramp) ngspice found no operating point at sf_hot, 27 C and ss_cold, 85 C on the schematics, where the extracted cells, which the sign-off run uses, gave all 15. With a ramped transient op the extracted cells failed at 12 of 15, and after a ramped transient op the following .ac and .noise found every node at 0 V; no single setting served both netlists | input chopper and preamplifier |
| bench clock_pulses, its option set (signoff sim of the bench on the clock generator with the device table's bus order, d4253fb's layout, and on the new order, under several option sets) | with the clock benches' options the bench reads a burst on P2 and P2B at sf_hot, -20 C alone (5 rises a period), so the rows catch that layout at one point of 15. At ngspice's default options (trapezoidal) the same layout also read 1.8 to 3.2 rises at the other four corners at -20 C and 1.7 at ff_hot and sf_hot, 27 C, and with gear at default tolerances 1.7 at tt and 2 at ff_hot, -20 C; but at those options ngspice stopped runs with "timestep too small" on the bias cell's npn13G2 (trapezoidal: 3 of 15 on each order; gear: 5 of 15 on the old order, none of 15 on the new), which would void a row. With trtol 1 and chgtol 1e-15 and otherwise default tolerances tt, -20 C read 1. Whether those bursts are the circuit's or the integration's was not settled, so a weaker loop of the same kind could pass the rows | clock generator's bursts of pulses |
| clock generator, the couplings left between the phases (found by reading the extracted clkgen at 695ddaf) | M1 beside M2 (7.3 fF) and E1 beside E2 (12.0 fF) in the long inverters' cells osc_pl and osc_nl, which the oscillator shares, and S1 beside S2 (8.0 fF) in the interleaved legs: when P2 rises, NS2 clears M2 and E2 rises, and both kick E1 the way that throws it back over F1's threshold. Bench clock_pulses reads one rise a period at all 15 points, but the margin was not measured | clock generator's bursts of pulses |
