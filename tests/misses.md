# Listed misses

Test cases that fail and stay in, and weaknesses found by probes or by
reasoning that no test catches yet. CI prints this list; a miss here does not
fail CI.

| test or case | what fails | since |
|---|---|---|
| layout/rules.py, dummy rule | a unit's members are split into arrays wherever a gap leaves room for one more unit. A 2-D array whose every row (or column) is spread from the next by a routing channel at least one unit wide, each row with its end dummies, is judged as separate rows and passes without dummy rows along its long sides. The check cannot tell it from separate arrays, which must pass (case same_unit_rows_ok), so no failing case is written; a channel-split grid whose part below the channel has its own dummy row is flagged (case channel_grid_no_top_row) | rppd leaf and split of arrays |
| tests/test_rules.py::test_row_wrapped_in_a_child_cell_needs_dummies (case wrapped_row_no_dummies) | layout/rules.py checks dummies only for device leaves placed straight in a cell: a matched row wrapped in a child cell (two or more device leaves in one child) passes without end dummies. su_long relies on this on purpose for MIP's two series fingers (one device split in length, not a matched pair; layout/cells/su_long.tcl says so), so the check cannot tell that from a wrapped matched pair | bias cell with less spread |
| bias cell start-up (found by a probe deck of the schematic, 1 us ramp) | at ss_cold and fs_cold, -20 C, the stalled X sits at 0.62 to 0.69 V and MIN holds EN1 low, so the start-up's inverter pair never pulls X up; the core starts only on the current MIP draws from GP, in about 40 us (ss_cold) and 19 us (fs_cold) against 2 us at tt. No bench measures the start time yet (the startup bench and its stretch row are not built); the clock bench's measurement run is 230 us long to wait for it | oscillator and clock bench |
| oscillator's phase-1 latch (found by probes of the clock bench's prototype runs) | the NOR latch can power up halfway (Q and QB near 0.43 V) for 16 to 22 us at tt before the comparators are biased, and one ff_hot, 85 C prototype run at code 4 showed one 22.5 us cycle among 7.14 us ones, which a 10-period mean would hide. The clock bench's 15 schematic runs showed neither in their printed figures, but no bench measures each period yet (the clock generator's non-overlap bench will see every cycle) | oscillator and clock bench |
| clock bench, numerics (signoff runs at f789ec2 and 2d713c0, probes of their stopped runs) | with the committed options the 15 clock-bench runs complete (make test at f789ec2, CI at 4ad3ec3, the same figures), but other options, and the fault rhigh_halved's netlists, made ngspice stop up to 2 of 15 runs with "timestep too small" on the bias cell's Q1 (VBIC) or on CLKOUT, at corners that move with each change; the item chop_frequency/schematic is then an error, and the fault rhigh_halved cannot be judged a catch. Likely cause, not yet tested: the oscillator's edges kick the bias cell's GP through the gate-drain capacitance of the mirrors it shares, at a node of some 300 kohm; a decoupling capacitor on GP would be the next attempt | oscillator and clock bench |
| clock bench, time resolution of the non-overlap (a probe: the tt, 27 C schematic run of benches/clock.sp by signoff sim with the product of 5d9fb80, against the same run.sp with run 4's tran at a 1 ns maximum step) | at the edges that start a gap, a phase's two drives swing rail to rail inside one accepted step of 5 to 19 ns (P1B 0 to 1.17 V, P1 1.2 to 0.02 V in one 7.6 ns step), so benches/clock_gaps.py interpolates those crossings across the whole step. The 41 gaps after 3 us read 95.1 to 105.4 ns at the deck's steps and 100.26 to 100.32 ns at 1 ns: nonoverlap_ns 95.12 against 100.26 (-5.1 %), gapdiff_ns 1.14 against 0.03 ns, the duty cycles within 0.04 %. No test catches it: the stand-in's B sources give ngspice no step control, so a fast-edged stand-in would judge only a maximum step, not the circuit's. The 1 ns run took 27.5 min of CPU against 3.9 min for the deck as it is | clock bench non-overlap |
