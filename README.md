# dautile

Magic Tcl layout primitives on IHP SG13G2, proven on a chopped readout cell
with its own clock for a FET terahertz detector pixel. Users build sub-THz
focal-plane tiles; each detector needs a low-power, offset-free front end
beside it. The locked specification is `signoff/readout.limits.toml`; what is
not met or not built yet is listed, a row each, in `signoff/pending`. The
block runs from 1.2 V on VDDA and VDDD; every figure is at 1.2 V, and no
supply tolerance is characterised.

## What is here now

| part | where |
|---|---|
| hand-drawn leaves (MOS fingers, detector FET, rhigh and rppd unit and long segments, cap_cmim unit, npn13G2, via stacks, n-tap and p-tap ring pieces) | `layout/leaf/*.mag` |
| tiling procedures (FET rows, common-centroid pair, ratioed mirror, resistor string, MiM array, unit rows, guard ring owned by its cell, FET rows from a device table, channel routing of two rows or straight verticals through a column, Metal4 jumpers); the file the cells source and its parts, one a concern (shapes and placement, sub-cell views, vias and straps, guard rings, FET rows, unit arrays, channel routing) | `layout/tile.tcl`, `layout/tile/{shapes,views,wiring,rings,fets,arrays,routing}.tcl` |
| cell build scripts, run inside Magic; GDS writer; markers Magic leaves out (rhigh, rppd, npn13G2) | `layout/cells/*.tcl`, `layout/build.tcl`, `layout/gds.tcl`, `layout/markers.py` |
| the project's own layout rule check (`make check-layout`) | `layout/rules.py` |
| GDS comparison: an XOR of every layer and the labels | `layout/gds_xor.py` |
| hand sizing: input pair, tail ratio, passive leaves, bias cell, oscillator (R_TH and trim, timing capacitors, predicted fchop), clock generator (starving current, predicted non-overlap), the supply at every corner and temperature, input chopper (V_CM, switches), preamplifier (the pair from the kit's noise, supply, noise, A0 and CMFB margin at every corner); entry point, common part, one file a block | `sizing/sizing.tcl`, `sizing/common.tcl`, `sizing/{pair,passives,bias,oscillator,clock,chopper,preamp}.tcl` |
| benches and post scripts: the bias cell, the clock (trim search in one run, then the measurement), the clock path's supply per block, each chopper drive's rises a period on the extracted blocks, the input chopper's on-resistance, the static preamplifier (HOLD = 1) with its noise fit, one-device look-ups of the kit | `benches/` |
| netlisters, one proc a cell; entry point and common procs, one file a block; the tables the netlister and the layout both read | `schematic/netlist.tcl`, `schematic/{pair,passives,bias,oscillator,clock,chopper,preamp,readout}.tcl`, `schematic/{bias_parts,osc_devices,clock_devices,preamp_devices}.tcl` |
| sign-off configuration | `signoff/readout.toml` |
| the project's tests, cases and planted faults | `tests/` |
| studies: the bias cell's attempts at less corner spread; the clock bench's figures and the clock path's supply as doc/clock.md's tables; how many clock runs ngspice stops under an option set; a probe of the OSDI evaluations that make NaN; the preamplifier's CMFB loop broken at the trims | `study/bias_attempts.py`, `study/clock_table.py`, `study/supply_table.py`, `study/clock_stops.sh`, `study/osdi_nan.c`, `study/cmfb_loop.py` |
| design notes with their figures | `doc/bias.md`, `doc/oscillator.md`, `doc/clock.md`, `doc/chopper.md`, `doc/preamp.md`, `doc/npn13g2_attempts.md` |
| review tables | `doc/review.md`, `doc/design_review.rst` |

Cells in the sign-off library so far: `detector`, `pair_in`, `tail`,
`input_stage`, `rptat`, `ctime`, `npn1`, `qarray`, `pcore`, `ncore`,
`su_p`, `su_n`, `su_long`, the bias cell `bias` (its sub-cells from the
table that the netlister reads, `schematic/bias_parts.tcl`), the oscillator's parts
`osc_p2`, `osc_n2`, `osc_pu`, `osc_nu`, `osc_pl`, `osc_nl`, `rth` and the
oscillator `oscillator`, and the clock generator's rows `clk_p2`, `clk_pu`,
`clk_nu` (their devices from the tables that the netlister reads,
`schematic/clock_devices.tcl`), the clock generator `clkgen`, the
preamplifier's rows `pre_n1`, `pre_n2`, `pre_p1` to `pre_p4`
(their devices from `schematic/preamp_devices.tcl`), its output capacitor
`pre_cap` and the preamplifier `preamp`, and the input chopper `chopper`.
The central block `readout` is listed with its
schematic alone (`layout = ""`): the bias cell, the oscillator, the
clock generator, the input chopper and the preamplifier so far, the
demodulator still to come; the clock bench
(`benches/clock.sp`) runs on it. Bench clock_supply (`benches/clock_supply.sp`)
runs the bias cell, the oscillator and the clock generator, each on its
own VDDD source, as readout wires them. Bench clock_pulses (`benches/clock_pulses.sp`)
runs readout's blocks as readout wires them (`readout_blocks`, from the
same netlister), so that signoff gives each its extracted netlist, and
counts each chopper drive's rises a period. All three end each transient once the
edges they measure are in (ngspice's autostop), and run with an option set
of their own (doc/clock.md, numerics). The slow-ramp bench
(`benches/clock_slow.sp`, a 10 ms supply ramp) is built but not in the
sign-off run: ngspice stopped its runs by hand at every corner before the
ramp's end, after 13 to 28 minutes of CPU each (doc/clock.md).

## Needed tools

- `signoff`, the sign-off command installed and tested on this machine. It
  judges what the project builds; its last line is the verdict, and only
  **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every failure is on the
  pending list).
- Magic 8.3, netgen, ngspice 45 and KLayout, with the IHP SG13G2 kit under
  `$PDK_ROOT` (`/opt/pdk` by default).
- tclsh 8.6, GNU make, patch, gcc (for the probe study/osdi_nan.c), Python 3
  with pytest, numpy, scipy and klayout (`.ci/run` installs these).

## Commands

The main job (sizing, netlists, layouts and GDS, then the whole sign-off run):

    make

The tests (the layout rule check, pytest on the project's own code, then the
same whole sign-off run):

    make test

Build products go to `build/` and are never committed.
