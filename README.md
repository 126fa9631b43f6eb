# dautile

Magic Tcl layout primitives on IHP SG13G2, proven on a chopped readout cell
with its own clock for a FET terahertz detector pixel. Users build sub-THz
focal-plane tiles; each detector needs a low-power, offset-free front end
beside it. The locked specification is `signoff/readout.limits.toml`; what is
not met or not built yet is listed, a row each, in `signoff/pending`.

## What is here now

| part | where |
|---|---|
| hand-drawn leaves (PMOS and NMOS unit fingers, detector FET, Via1, n-tap and p-tap ring pieces) | `layout/leaf/*.mag` |
| tiling procedures (common-centroid pair with dummies, guard ring owned by its cell) | `layout/tile.tcl` |
| cell build scripts, run inside Magic | `layout/cells/*.tcl`, `layout/build.tcl` |
| first hand sizing of the weak-inversion input pair | `sizing/sizing.tcl` |
| netlisters, one proc a cell | `schematic/netlist.tcl` |
| sign-off configuration | `signoff/readout.toml` |
| the project's tests, cases and planted faults | `tests/` |
| review tables | `doc/review.md`, `doc/design_review.rst` |

Signed-off cells so far: `detector` and `pair_in`.

## Needed tools

- `signoff`, the sign-off command installed and tested on this machine. It
  judges what the project builds; its last line is the verdict, and only
  **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every failure is on the
  pending list).
- Magic 8.3, netgen, ngspice 45 and KLayout, with the IHP SG13G2 kit under
  `$PDK_ROOT` (`/opt/pdk` by default).
- tclsh 8.6, GNU make, patch, Python 3 with pytest, numpy, scipy and klayout
  (`.ci/run` installs these).

## Commands

The main job (sizing, netlists, layouts and GDS, then the whole sign-off run):

    make

The tests (pytest on the project's own code, then the same whole sign-off run):

    make test

Build products go to `build/` and are never committed.
