# Listed misses

Test cases that fail and stay in, and weaknesses found by probes or by
reasoning that no test catches yet. CI prints this list; a miss here does not
fail CI.

| test or case | what fails | since |
|---|---|---|
| layout/rules.py, dummy rule | a unit's members are split into arrays wherever a gap leaves room for one more unit. A 2-D array whose every row (or column) is spread from the next by a routing channel at least one unit wide, each row with its end dummies, is judged as separate rows and passes without dummy rows along its long sides. The check cannot tell it from separate arrays, which must pass (case same_unit_rows_ok), so no failing case is written; a channel-split grid whose part below the channel has its own dummy row is flagged (case channel_grid_no_top_row) | rppd leaf and split of arrays |
| tests/test_rules.py::test_row_wrapped_in_a_child_cell_needs_dummies (case wrapped_row_no_dummies) | layout/rules.py checks dummies only for device leaves placed straight in a cell: a matched row wrapped in a child cell (two or more device leaves in one child) passes without end dummies. su_long relies on this on purpose for MIP's two series fingers (one device split in length, not a matched pair; layout/cells/su_long.tcl says so), so the check cannot tell that from a wrapped matched pair | bias cell with less spread |
| bias cell start-up (found by a probe deck of the schematic, 1 us ramp) | at ss_cold and fs_cold, -20 C, the stalled X sits at 0.62 to 0.69 V and MIN holds EN1 low, so the start-up's inverter pair never pulls X up; without help the core starts only on the current MIP draws from GP, in about 40 us (ss_cold) and 19 us (fs_cold) against 2 us at tt. Since the GP capacitor (cell cgp, 0.92 pF MiM from GP to VSS) a 1 us ramp starts the core within 10 us at every corner (the clock bench's first edges, doc/clock.md), but that is a capacitive kick: on a slow ramp the DC start-up at the cold corners is still MIP's current alone (bench bias_slow starts at all five corners). No bench measures the start time yet (the startup bench and its stretch row are not built) | oscillator and clock bench |
| oscillator's phase-1 latch (found by probes of the clock bench's prototype runs) | the NOR latch can power up halfway (Q and QB near 0.43 V) for 16 to 22 us at tt before the comparators are biased, and one ff_hot, 85 C prototype run at code 4 showed one 22.5 us cycle among 7.14 us ones, which a 10-period mean would hide. A 1 ms supply ramp run by hand at tt showed both failures the switches then allowed: both capacitors charged with Q = QB = 0, and a latch left halfway holding both capacitors at VSS, each a dead clock; the steering and reset switches now take the buffered phases PH1 and PH1B, after which the same ramp ran (56 rising edges from 0.49 ms to 1.09 ms). The halfway latch itself can still occur; no bench measures each period yet (the clock bench's non-overlap sees every gap, not every period) | oscillator and clock bench |
| clock bench, numerics (signoff runs at f789ec2, 2d713c0, 7a35b29, 16a89f1 and 788f2d5; probes of their stopped runs by hand) | ngspice stops some runs of the readout schematic with "timestep too small", mostly on the bias cell's Q1 or Q2 (the kit's VBIC npn13G2), at times and corners that move with every change of netlist or options: the runs are deterministic, so a design that completes keeps completing, but any change may stop another run. Option sets tried on the stopped runs (tolerances, gmin 1e-10, trtol, maxord, KLU, smaller steps) each passed some stopped runs and stopped others, or cost two to five times the CPU; a decoupling capacitor on GP did the same. In the signoff run of 788f2d5 all 15 clock runs complete (doc/clock.md); at 16a89f1 one search run stopped (sf_hot), and the faults' netlists have stopped runs before. The kit's issue tracker holds the same report for switched circuits with npn13G2 ("Convergence issues in transient simulation with switched HBT devices", IHP-Open-PDK, open) | oscillator and clock bench |
| clock bench, time resolution of the non-overlap (a probe: the tt, 27 C schematic run of benches/clock.sp by signoff sim with the product of 5d9fb80, against the same run.sp with run 4's tran at a 1 ns maximum step) | at the edges that start a gap, a phase's two drives swing rail to rail inside one accepted step of 5 to 19 ns (P1B 0 to 1.17 V, P1 1.2 to 0.02 V in one 7.6 ns step), so benches/clock_gaps.py interpolates those crossings across the whole step. The 41 gaps after 3 us read 95.1 to 105.4 ns at the deck's steps and 100.26 to 100.32 ns at 1 ns: nonoverlap_ns 95.12 against 100.26 (-5.1 %), gapdiff_ns 1.14 against 0.03 ns, the duty cycles within 0.04 %. No test catches it: the stand-in's B sources give ngspice no step control, so a fast-edged stand-in would judge only a maximum step, not the circuit's. The 1 ns run took 27.5 min of CPU against 3.9 min for the deck as it is | clock bench non-overlap |
