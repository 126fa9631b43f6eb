# Listed misses

Test cases that fail and stay in, and weaknesses found by probes or by
reasoning that no test catches yet. CI prints this list; a miss here does not
fail CI.

| test or case | what fails | since |
|---|---|---|
| layout/rules.py, dummy rule | a unit's members are split into arrays wherever a gap leaves room for one more unit. A 2-D array whose every row (or column) is spread from the next by a routing channel at least one unit wide, each row with its end dummies, is judged as separate rows and passes without dummy rows along its long sides. The check cannot tell it from separate arrays, which must pass (case same_unit_rows_ok), so no failing case is written; a channel-split grid whose part below the channel has its own dummy row is flagged (case channel_grid_no_top_row) | rppd leaf and split of arrays |
| tests/test_rules.py::test_row_wrapped_in_a_child_cell_needs_dummies (case wrapped_row_no_dummies) | layout/rules.py checks dummies only for device leaves placed straight in a cell: a matched row wrapped in a child cell (two or more device leaves in one child) passes without end dummies. su_long relies on this on purpose for MIP's two series fingers (one device split in length, not a matched pair; layout/cells/su_long.tcl says so), so the check cannot tell that from a wrapped matched pair | bias cell with less spread |
| bias cell start-up time (probe decks of the bias cell's schematic, doc/bias.md) | the start-up that compares currents (MIP against the sense npn QS) starts the cell within 1.5 us of a 1 us ramp at every corner and temperature in the probe decks, but no bench of the sign-off run measures the start time (the startup bench and its stretch row startup_time are not built), so a slower start would pass unseen as long as the clock bench's search runs still see two periods by 60 us | bias start-up that compares currents |
| oscillator's phase-1 latch (found by probes of the clock bench's prototype runs) | the NOR latch can power up halfway (Q and QB near 0.43 V) for 16 to 22 us at tt before the comparators are biased, and one ff_hot, 85 C prototype run at code 4 showed one 22.5 us cycle among 7.14 us ones, which a 10-period mean would hide. A 1 ms supply ramp run by hand at tt showed both failures the switches then allowed: both capacitors charged with Q = QB = 0, and a latch left halfway holding both capacitors at VSS, each a dead clock; the steering and reset switches now take the buffered phases PH1 and PH1B, after which the same ramp ran (56 rising edges from 0.49 ms to 1.09 ms). The halfway latch itself can still occur; no bench measures each period yet (the clock bench's non-overlap sees every gap, not every period) | oscillator and clock bench |
| clock bench, numerics (signoff runs at f789ec2 to 788f2d5 and of dbf0fe0's schematic; probes of the stopped runs by hand, their decks with every node saved) | with ngspice's default trtol of 7, about one clock run in ten stopped with "timestep too small" at a quiet time, naming the bias cell's Q1 or Q2, GP, X or CLKOUT; no option set of tolerances, gmin, chgtol, itl4, trap, cshunt or smaller steps ended the stops, each moved them to other runs. The saved nodes showed why the stops move: steps of 1.6 to 3 ns across the logic's edges left the middle nodes of PMOS stacks (clk_pu's NOR pull-ups n1 n2, osc_pu's mh) at -2.5 to -2.9 V, where nothing drives them. trtol 1 (benches/clock.sp) keeps those nodes within 0.1 V of the rails and completed the six runs that had stopped, at 1.6 to 2.2 times the CPU; in the sign-off run at dd457bd ngspice stopped none of the 60 clock runs of the design and of the three clock faults. It does not end the stops of the 10 ms ramp: the five runs of bench clock_slow by hand stopped at 4.9 to 6.6 ms, where the supply passes 0.6 to 0.8 V, after 13 to 28 CPU-minutes each (doc/clock.md), so that bench is not in the sign-off run. No test catches a step too coarse for an edge: the stand-in's B sources give ngspice no such node | oscillator and clock bench |
| clock generator's long inverters (a probe: the tt, -20 C run of dbf0fe0's schematic, every node saved, trtol 1) | when NS1 or NS2 clears M1 or M2 at once, the long inverter's output E1 or E2 dips to -0.93 V below VSS: the W 0.5 L 10 um devices' gate-to-drain capacitance couples M's 1.2 V step into a node that only the buffers F1 F2's gates load, and the long NMOS's drain junction is forward biased for a moment. No test catches it; the non-overlap the bench measures includes its effect on the timing | clock generator |
