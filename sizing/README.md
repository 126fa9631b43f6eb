# sizing

`sizing.tcl` (tclsh 8.6, no packages) sizes the weak-inversion PMOS input
pair and states the detector primitive's size, and sizes the tail mirror, the
passive leaves, the timing capacitor and the bias cell. It writes
`OUTDIR/params.tcl` (`set NAME VALUE`, for netlists and layout) and
`OUTDIR/sizing.txt` (`name = value`, predicted figures), both or neither.

`sizing.tcl` is the entry point; the shared part (physics, leaf readers,
writer, driver) is `common.tcl`, and each block is one file: `pair.tcl`
(input pair, detector, tail mirror), `passives.tcl` (rhigh and rppd
segments, cap_cmim unit), `bias.tcl` (PTAT resistor in rppd, corner
predictions, npn array, core devices, start-up, and the budget: the supply
of the clock path and of the whole block at every corner and temperature
with the worst point named, and the old noise estimate at every corner as a
lower bound) and `oscillator.tcl`
(R_TH and its trim ladder, the two timing capacitors with the dead time and
the node's capacitance, the predicted frequency at every corner and
temperature with the code the search picks; doc/oscillator.md) and
`chopper.tcl` (V_CM, the input switches' fingers, their on-resistance and
noise at every corner and temperature, and the charge-mismatch offset;
doc/chopper.md) and `preamp.tcl` (the pair's type and area from the kit's
noise, the devices, and at every corner and temperature the supply, the
noise, A0 against 15 times the planned chopped gain and the CMFB's margin,
the worst named; doc/preamp.md). `sizing.tcl` lists the block files and
the sizing steps in output order; `common.tcl` says what a block file
defines. `tests/test_split.py` holds the outputs byte for byte to those from
before the split (`tests/fixtures/presplit`).

    tclsh sizing/sizing.tcl build [--id-ua X] [--nf N] [--leaf-dir DIR]

`--id-ua` sizes at another current a device, `--nf` holds the finger count a
side, `--leaf-dir` reads other leaves; the tests use them to put IC just past
its bound and to draw a wrong leaf. A missing or unwritable folder, a bad
option, IC above 0.1, a finger count not a multiple of 4, or a leaf drawn at
another size than the equations use stops it with a message on stderr and
exit status 1.

## Choices

| item | value | why |
|---|---|---|
| pfet_unit, nfet_unit | one finger W 2.0 um, L 0.5 um | the drawn leaves; checked against the gate rectangles in layout/leaf |
| pair_in_id_ua | 0.5 | tail 1.0 uA at tt (the plan, section 3) |
| n | 1.3 | the plan, section 3; the bench's plateau gives 1.25 |
| IC bound | 0.1 | weak inversion: gm at most 8 % below ID/(n UT) |
| pair_in_nf | least count of units with IC <= 0.1, up to a multiple of 4 | whole ABBA groups in each of two half-rows (2-D common centroid possible) |
| pair_in_ndummy | 1 a row end | end fingers see a poly neighbour like the inner ones |
| loads | +30 % of the pair's noise power | reproduces the plan's 43 nV/rtHz at 0.5 uA, n 1.3 |
| det_w, det_l | 1.0 um, 0.13 um a finger | the thesis detector (Terahertz Circuits and Systems in CMOS, 3.1.4, 3.1.5): 1 um fingers at the node's least L; 0.13 um is the least L of sg13_lv_nmos |

## mu*Cox of sg13_lv_pmos

127 uA/V^2, from `benches/pair_op.sp` (tt, 27 C, one pair device of 8
units, bulk at source, VSD 0.40 V). In the EKV interpolation gm/ID halves
its weak-inversion plateau at IC = 2; the sweep puts that at ID = 14.14 uA,
so I_spec = 14.14 / 2 / 32 = 0.221 uA a square, and
mu*Cox = I_spec / (2 n UT^2) with n = 1.3. Run with:

    tclsh sizing/sizing.tcl build
    mkdir -p build/pair_op && cd build/pair_op
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    cp ../../benches/pair_op.sp .
    sed -e '1s/^#/*/' -e 's/^set \([a-z0-9_]*\) \(.*\)$/.param \1 = \2/' ../params.tcl > sizing_params.sp
    PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b pair_op.sp

## Resistor segments

R_TH and R_P are drawn in long segments, rhigh W 0.5 um L 55.5 um and rppd
W 0.5 um L 105 um, so that readout's netlist holds few r3_cmc instances
(each has a thermal node); benches/passives_op.sp checks both against the
kit (tests/test_sizing_passives.py). The unit segments below stay as
leaves.

The rppd unit segment (W 0.5 um, L 20 um) is summed from the kit model's own
terms (sizing/passives.tcl says which). One ngspice look-up of it, a deck of
one `XR a 0 0 rppd w=0.5u l=20u m=1 b=0` across 10 mV under
`.lib cornerRES.lib res_typ`, `op` at 27 C and again after
`set temp=85`, run by hand while sizing it (not kept), read 10.296 kohm and
10.402 kohm; the sum gives 10.296 and 10.402. `tests/test_sizing_passives.py`
holds the whole PTAT string's resistance to ngspice within 2 % at tt.

## Figures

Predicted: `tclsh sizing/sizing.tcl build`. Simulated: the commands above
(ngspice-45, kit in PDK_ROOT, tt, 27 C). Both taken before any commit.

| figure | predicted | simulated |
|---|---|---|
| pair_in_nf (a side) | 8 (W 16 um, L 0.5 um) | - |
| I_spec a square, uA | 0.2209 | 0.2209 |
| IC | 0.0707 | - |
| gm, uS | 13.95 | 14.69 (+5.3 %) |
| gm/ID, 1/V | 27.89 | 29.37 |
| VSG, V | - | 0.297 |
| noise a device, nV/rtHz | 28.7 | - |
| noise, pair | 40.6 | - |
| noise, pair and loads | 46.3 | - |

The pair's 46.3 nV/rtHz is above the plan's 43 (section 3) because it uses
the EKV gm at IC 0.07, not the weak-inversion limit; with the simulated gm it
would be 43.9. `tests/test_sizing.py` compares gm within 25 % and I_spec
within 10 %.
