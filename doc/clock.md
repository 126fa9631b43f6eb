# Clock generator: two non-overlapping phases

The plan (architecture), section 1 item 4 (clock generator), section 2
(nonoverlap), section 3 F2; the design review, R6; the second review of
the plan, case 3.

## Circuit

The oscillator's phase 1, PH1 (50 %, doc/oscillator.md), enters two NOR
gates cross-coupled through a delay stage each:

    A1 = NOR(not PH1, D2)        A2 = NOR(PH1, D1)

Each phase's drives follow its NOR through unit inverters: Pk (the NMOS
gate drive, from Bk = not Ak) and PkB (the PMOS gate drive, from Ck = Ak),
each through a driver of 2 PMOS and 1 NMOS unit fingers. Each delay stage
is current-starved: when Pk falls, the unit PMOS PSk connects the mirror
leg SLk (clk_starve_m fingers of L 2 um PMOS on the bias cell's gate GP) to
the node Mk, which charges the gates of a long, weak inverter (the
oscillator's W 0.5 L 10 um pair, cells osc_pl and osc_nl); Dk falls, through
two unit inverters Fk and Dk, when Mk passes that inverter's threshold, and
only then may the other phase's NOR rise. When Pk rises, the unit NMOS NSk
clears Mk at once, so Dk rises within a few gate delays and holds the other
phase off. So each gap, on both edges, is one starved stage's delay, and
both gaps come from identical stages whose legs interleave A B B A in one
row (clk_p2).

HOLD = 1 holds the oscillator's phase 1 at 1 (doc/oscillator.md), so phase 1
stays on and phase 2 off.

| part | devices | cell |
|---|---|---|
| starving legs SL1 SL2 (mirrors of GP, 8 fingers each, A B B A) | sg13_lv_pmos W 2 L 2 um | clk_p2 |
| input inverter, NOR pull-up stacks, phase inverters B C, drivers, the starved inverters' switches PS1 PS2, buffers F G | sg13_lv_pmos W 2 L 0.5 um | clk_pu |
| the same pull-downs, and the clearing switches NS1 NS2 | sg13_lv_nmos W 2 L 0.5 um | clk_nu |
| long inverters M1 to E1, M2 to E2 | W 0.5 L 10 um, PMOS and NMOS | osc_pl, osc_nl (the oscillator's cells) |

The rows' devices are written once, in schematic/clock_devices.tcl, which
the netlister (schematic/clock.tcl) and the layout cells
(layout/cells/clk_*.tcl) both read.

Why a long inverter after the starved node: Mk ramps at I_s / C_M, about
6 V/us, and a unit inverter on it drew its crowbar current for some 60 ns on
each edge (0.9 uA more supply at tt in a prototype deck run by hand, not
kept, against 0.5 uA with the long inverter); the long inverter's gates are
also most of C_M, so no capacitor is drawn for the delay.

## Sizing

sizing/clock.tcl: the gap is t_d = C_M (VDD / 2) / I_s, with C_M = 0.4 Cox W L
of the long inverter's two gates (the oscillator's hand constant for gates
below threshold) plus 4 fF of drains, 65.6 fF, and I_s = I m / 2 for m
fingers of the starving leg (two fingers carry the bias current I). The
fastest corner has the most current: of every corner's res corner and
temperature, the highest predicted bias current (UT ln 8 / R_P, the bias
sizing's). m is the largest even count that still leaves 65 ns (50 ns and
the plan's 30 % margin) there: m = 8.

The drivers are sized for the gate load that the sizing states for each
drive, clk_load_ff = 100 fF (four switch gates of about 25 fF each, until
the input chopper and the demodulator are sized). The readout schematic
stands it in with 7 unit fingers' gates on each drive (NMOS on P1 and P2,
PMOS on P1B and P2B, sources and drains on the rail), since a bench cannot
reach an inner net to load it; they go when the choppers join.

The supply the block adds, C V f of its two starved nodes and four loaded
drives at 94.1 kHz, is 0.06 uA, inside the budget's 0.1 uA for the clock
and switch drivers (sizing/bias.tcl).
