# The hand-drawn npn13G2, proved alone (cell npn1)

The plan (architecture), section 3, F6, names the hand-drawn npn13G2 as the
layout risk: Magic's own generator gave a GDS the kit's deck refused. This
file records each sign-off attempt on the leaf `layout/leaf/npn13g2.mag`,
placed alone in its p-tap ring as the cell `npn1` (`layout/cells/npn1.tcl`,
netlist `netlist::npn1`: `XQ1 C B E SUB npn13G2 Nx=1 le=0.9u we=0.07u`).

Every signoff figure below was made by
`make cells && signoff run signoff/readout.toml --only drc,lvs -v`
(signoff 1.6c, Magic 8.3.629, KLayout 0.30.8) on commit 16e9d07 with the
files of this change uncommitted; the last run's report is
build/signoff/readout/report.json.

## What was drawn

Magic types in the leaf, one emitter at the origin (um):

| part | Magic type | GDS layer written | extent |
|---|---|---|---|
| emitter window | gemitterc | EmWind 33/0, Activ:mask 1/20 | x -0.035..0.035, y -0.45..0.45 (0.07 x 0.9, the kit's one npn13G2 size) |
| Activ:mask | nemitter | 1/20 | x -0.925..0.925, y -0.62..0.98; corners to x -0.235..0.235 at y -0.83 in 0.07 um steps |
| collector | ndiff, ndiffc | Activ 1/0, Cont 6/0 | Activ y 0.98..1.28; one ContBar 1.65 x 0.16 at y 1.05..1.21 (property MASKHINTS_CONTBAR) |
| base | pbase | nSD:block 7/21 (Magic writes it 0.04 um smaller) | nSD:block x -0.975..0.975, y -2.43..0.94, corners in 0.07 and 0.05 um steps |
| base contact | pbasec | ContBar 6/0 | 1.52 x 0.16 at y -1.22..-1.06 |
| pads | metal1, via1, metal2 | 8/0, 19/0, 10/0 | E: Metal1 0.7 x 1.56, 8 Via1, Metal2 1.85 x 1.56; C: Metal1 y 1.0..3.21; B: Metal1 x -2.59..2.59, y -1.27..-1.01 |
| ring | tile::guard_ring ptap, gap 0.16 | Activ 1/0, pSD 14/0, Cont | ring Activ inside x -2.75..2.75, y -2.63..3.37; pSD 0.2 um both sides of it |

The FEOL inside TRANS follows the relations in the kit's npn13G2 PCell code
(emitter 0.07 x 0.9, STI 0.44, baspoly 0.3, empoly 0.15 x 0.18 defaults),
written by hand as rectangles; the PCell's 45 degree corners are steps on the
diagonal's midpoints. The kit's layout rules (SG13G2 Layout Rules Rev. 0.4,
section 6.1) do not disclose the bipolar rules and forbid changing the
predefined layouts; so the leaf keeps the PCell's FEOL dimensions and changes
only metal, the ring and the TRANS outline.

Layers against the kit's cell npn13G2 in sg13g2_pr.gds, both with the emitter
at the origin (areas in um2; a KLayout read of both files, the snippet at the
end of this file, run on build/gds/npn1.gds of attempt 2):

| layer | npn1 | kit cell | XOR |
|---|---|---|---|
| EmWind 33/0 | 0.0630 | 0.0630 | 0.0000 |
| HeatTrans 51/0 | 0.1700 | 0.1700 | 0.0000 |
| Activ:mask 1/20 | 3.1028 | 3.1028 | 0.0073 (the steps) |
| nSD:block 7/21 | 5.1398 | 5.1398 | 0.0209 (the steps) |
| Activ 1/0 inside the kit's TRANS | 0.5550 | 0.5550 | 0.0000 |
| Cont 6/0 inside the kit's TRANS | 0.5072 | 0.5072 | 0.0000 |
| TRANS 26/0 | 28.5600 | 26.0190 | 2.5410 (x -2.55..2.55 against -2.45..2.45; top 3.17 against 2.88) |
| pSD 14/0 | 19.6800 | 21.6180 | 4.4840 (ring 0.4 um wide against 0.5) |
| nBuLay 32/0 | 0 | 0 | 0 |

## Attempts

| attempt | what was drawn | signoff drc | signoff lvs | changed next |
|---|---|---|---|---|
| 0 (diagnosis, not counted) | the leaf of attempt 1 in its ring, Magic's GDS as written (build/mag/npn1.magic.gds put in place of build/gds/npn1.gds, in a copy of the tree) | FAIL: NBL.a 3, NBL.e 3, NBL.f 1 (Magic writes nBuLay 32/0 from pbase, the kit's cell has none), nSDB.e 1 and CntB.g 1 at the base ContBar (Magic's TRANS, made from the leaf alone, has a hole there, and there is no TEXT npn13G2 or Metal2 pin E, so the deck does not know the device); area 51.255 um2 | pass: 1 device, 4 ports | layout/markers.py, npn part: in the npn cell remove nBuLay and Magic's TRANS, add HeatTrans (EmWind + 0.05 um), a Metal2 pin 10/2 over the emitter's Metal2, TEXT 63/0 "npn13G2" and "E"; in the top cell write TRANS as the ring's pSD hole around each emitter |
| 1 | as in the table above, but each 45 degree corner as one step at its midpoint (Activ:mask to x -0.34..0.34 at y -0.83; nSD:block to x -0.555..0.555 at y -0.69 and to x -0.305..0.305 at y 0.815) | pass, no violation (main deck deep and flat, maximal deck) | pass: 1 device and 4 ports match | finer steps, so the corners stay within 0.035 um of the PCell's diagonals (one step left up to 0.14 um of nSD:block off over the Activ:mask) |
| 2 | as in the table above (0.07 um steps, 0.05 um on the nSD:block's upper corner) | pass, no violation | pass: 1 device and 4 ports match | none: signed off, npn1.area_um2 = 48.24 |

Attempt 1 was run twice, the second time after the pSD-hole test in
markers.py changed from touching to covering the emitter window; attempt 2
twice, the second time after markers.py took the least of nested pSD holes.
Each time the GDS's layers and the verdict were the same.

## Other checks run

| check | command | result |
|---|---|---|
| layout rule check | `python3 layout/rules.py build/gds/npn1.gds` | exit 2: "no devices (MOS gate, rhigh body or MiM) under any top cell: nothing to check"; rules.py does not know an npn13G2 as a device, so `make check-layout` now fails on npn1 |
| VBE, npn1 diode connected (C = B) at 100 nA, tt, 27 C | benches/npn1_op.sp in a folder with the kit's .spiceinit, PDK=ihp-sg13g2, ngspice-45, one thread | vbe_v = 0.604377 V |
| VBE by hand, same point | tests/test_npn1_op.py: NF UT ln(I q1 / IS), IS = 4.81e-17 x 0.25 A, NF 1.018, q1 = 1 + qje / VER from the model card | 0.60442 V (0.6014 V without q1) |
| markers.py, npn part | `python3 -m pytest -q tests/test_markers.py` | pass: TRANS on the ring's hole in both orders of two rings, on the inner ring's hole in both orders of two nested rings, a window on the hole's edge passes and one grid step over fails; a missing ring, two windows, no Metal2, nBuLay left in TRANS all exit 2 |

## Known messages and open points

- Magic prints "Mask-hint property number of values is not divisible by
  four. Truncated." on loading the leaf, also when loading a file Magic saved
  itself; the ContBar comes out whole (1.65 x 0.16 um).
- Magic's GDS write of npn1 reports 8 feedback entries "parent and child
  disagree on CIF" on BIPOLARID (TRANS) and PSD: the leaf alone makes a TRANS
  reaching past the ring, which markers.py replaces; the ring pieces' own pSD
  (0.03 um) lies inside the parent's (0.2 um), so the union is the ring
  grown 0.2 um, which npnG2.c asks.
- The pSD that npnG2.c needs, 0.2 um both sides of the ring, comes from
  Magic only where the ring lies within 0.7 um of Magic's TRANS, which grows
  at most 3.43 um from an emitter window: a ring farther from every emitter
  (a wide array of npn leaves in one ring) gets 0.03 um and fails npnG2.c.
- npnG2.d, d1, d2, e: a neighbour of the npn (N+ Activ, NWell, nSD:block,
  GatPoly, SalBlock, Cont) keeps 1.21, 0.9 or 0.27 um from TRANS, the ring's
  inner pSD edge, when the bias cell places it.
- The kit's layout rules ask that HBT cells are not flattened and that no
  shapes but metal are placed inside TRANS; the leaf is one cell, and signoff
  flattens only its own copy for the checks.

Snippet for the layer table (run from the project root after `make cells`):

    import os, klayout.db as db
    kit = db.Layout(); kit.read(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    own = db.Layout(); own.read("build/gds/npn1.gds")
    reg = lambda ly, c, l: db.Region(c.begin_shapes_rec(ly.layer(*l))).merged()
    kc, oc = kit.cell("npn13G2"), own.top_cell()
    core = reg(kit, kc, (26, 0))
    for l in [(1, 0), (1, 20), (7, 21), (33, 0), (6, 0), (51, 0), (26, 0), (14, 0), (32, 0)]:
        a, b = reg(own, oc, l), reg(kit, kc, l)
        print(l, a.area() * 1e-6, b.area() * 1e-6, (a ^ b).area() * 1e-6,
              ((a & core) ^ (b & core)).area() * 1e-6)
