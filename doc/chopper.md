# Input chopper

The input chopper sits between the detector and the preamplifier's pair.
Four nfet_unit switches (W 2 um, L 0.5 um), bulk on VSS, take INP and INN to
the pair's gates G1 and G2: straight on phase 1 (P1), crossed on phase 2
(P2). The switch table is written once, in schematic/chopper.tcl
(`chopdev::row`), and read by the netlister and by the layout cell
layout/cells/chopper.tcl.

| port | use |
|---|---|
| VSS | bulk of the switches, the cell's p-tap ring and its two dummies |
| INP, INN | from the detector, both at V_CM |
| G1, G2 | to the pair's gates |
| P1, P2 | the clock generator's NMOS drives of the two phases |

## Sizing

sizing/chopper.tcl gives two outputs, V_CM and the switch fingers.

V_CM is the detector's DC level, so it is a port condition of the block.
It is the least multiple of 50 mV that leaves the preamplifier's tail at
least 5 UT of drain-source voltage where the pair's VGS is greatest. That
point is ss at -20 C, at the pair's current there (five bias currents). The
VGS comes from a kit .op of one pair device, 8 nfet_l2 fingers
diode-connected with the source at 5 UT and bulk at 0
(benches/chopper_op.sp).

The switch size is the least finger count for which two conducting
switches add at most 11 kohm at every corner and at -20, 27 and 85 C. This
keeps their thermal noise at 15 nV/rtHz or less at 85 C. One finger's
on-resistance at V_CM is a table per process and temperature, taken by the
same deck as 1/gds of one finger with its gate at 1.2 V and its source and
drain at V_CM.

The offset term is the charge mismatch of two switches, Cox m W L dVT with
the kit's A_VT of 3.9 mV um for the lv NMOS. It flows through the
detector's 100 kohm twice a period at the fastest predicted clock. We count
the whole channel charge and split none of it to the gate side, so this
term is an upper estimate.

Figures of `tclsh sizing/sizing.tcl build` at commit 302edba:

| figure | value |
|---|---|
| pair current at ss_cold, -20 C | 0.3885 uA |
| VGS of the pair there (kit .op) | 0.2613 V |
| VGS + 5 UT | 0.370 V |
| V_CM | 0.40 V (6.4 UT left to the tail) |
| switch fingers | 1 |
| worst R_on of the conducting pair | 4.36 kohm, ss_cold at 85 C |
| its noise | 9.29 nV/rtHz, ss_cold at 85 C |
| charge mismatch, sigma | 85 aC |
| offset term, 3 sigma | 5.6 uV at 110.6 kHz |

With one finger V_CM could rise a good deal before the 11 kohm bound
binds. The table would then have to be taken again at the new V_CM, and
the sizing stops if V_CM moves off the point where the table was taken.

## Bench

benches/chopper_ron.sp runs the chopper cell alone with phase 1 on, INP
and INN at V_CM, and a current of -1 to +1 uA from G2 into G1, which
returns through both conducting switches. V_CM is read from the readout
netlist's `.csparam chop_vcm_v` line, which the netlister writes from the
sizing. The bench prints ron_kohm (INP to G1 plus INN to G2), vn_nv =
sqrt(4kTR) at the run's temperature (read from a probe resistor), and the
run's CPU time. The row chopper_ron binds at 11 kohm. The row chopper_noise
is a stretch row.

`signoff sim signoff/readout.toml chopper_ron` on the extracted cell at
commit cc874b5 gave the following (kohm, nV/rtHz in brackets). The sizing's
predictions agree to within 0.01 %.

| corner | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt | 2.562 (5.99) | 3.078 (7.14) | 3.826 (8.70) |
| ss_cold | 2.978 (6.45) | 3.543 (7.66) | 4.361 (9.29) |
| ff_hot | 2.269 (5.63) | 2.745 (6.75) | 3.434 (8.24) |
| sf_hot | 2.754 (6.21) | 3.294 (7.39) | 4.076 (8.98) |
| fs_cold | 2.405 (5.80) | 2.900 (6.93) | 3.618 (8.46) |

Each run took under 0.02 s of analysis time.

## Layout

The cell is one row: a dummy, the four switches in table order (S1 and S3
on INP, S4 and S2 on INN, so that the phases alternate P1 P2 P2 P1), and a
dummy, in the cell's own p-tap ring. No switch has a source or drain on
VSS, so tile::table_nets refuses the row. The cell script therefore builds
the bus list itself: VSS on the bus nearest the row, tied to the ring, then
the table's nets in table_nets' order. The dummies reach VSS through the
ring. The cell is 11.4 um by 9.4 um.
