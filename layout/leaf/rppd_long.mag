magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< poly >>
rect 0 -86 100 -72
rect 0 -72 34 -40
rect 66 -72 100 -40
rect 0 -40 100 0
rect 0 21000 100 21040
rect 0 21040 34 21072
rect 66 21040 100 21072
rect 0 21072 100 21086
<< ppolyres >>
rect 0 0 100 21000
<< polycont >>
rect 34 -72 66 -40
rect 34 21040 66 21072
<< metal1 >>
rect 24 -140 76 -72
rect 24 -72 34 -40
rect 66 -72 76 -40
rect 24 21040 34 21072
rect 66 21040 76 21072
rect 24 21072 76 21140
<< properties >>
string description "rppd long segment: body W 0.5 um L 105.0 um along y from 0 to 105 um; poly heads with one square contact each, 0.2 um from the body as Rppd.c asks (no contact bar, CntB.h1), Metal1 pads 0.26 x 0.5 um centred at x 0.25 um, y -0.45 um and y 105.45 um"
<< end >>
